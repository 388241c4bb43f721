wascol model bench: zero-current rows of the column at five Vr points
.include ../circuit/wascol_column.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vvdi vdi_src 0 {vdi}
rvdi vdi_src vdi 50
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvtest vtest 0 0

* The sequencer's outputs from its Icarus run (make stimulus): frames of one
* row, Tint code 7, from 1.5 us, a row every microsecond, read at 19.5 clocks
* of its slot
.include "$ROOT/build/stimulus/model_vr.inc"

* The model's Cint and select charge come from the 1.45 and 1.50 V rows, and
* its check extrapolates them to 1.30 V, so the rows are solved tightly: the
* replayed and the live sequencer then agree within 0.02 mV at ff_hot, where
* the default reltol left the live deck's rows up to 0.2 mV off.
.option reltol=1e-5

* Vr moves with 50 ns edges just after each read, 160 ns before the next
* row's release, while the pixel is held in reset.
vvr vr_src 0 pwl(0 1.30
+ 2.515u 1.30 2.565u 1.40 3.515u 1.40 3.565u 1.45 4.515u 1.45 4.565u 1.50 5.515u 1.50 5.565u 1.55)
rvr vr_src vr 50

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(sel) v(rst) v(vr)
tran 1n 6.6u 0 2n
echo "vr_v vout_v" > model_vr_points.txt
let k = 0
while k < 5
  let n = k + 1
  let sel_fall = -1
  let release = -1
  meas tran release when v(rst)=0.9 fall=$&n
  meas tran sel_fall when v(sel)=0.9 fall=$&n
  if sel_fall > release and release > 0
    let t_read = sel_fall + 375n
    let vout = -1
    let vr_level = -1
    meas tran vout find v(out) at=t_read
    meas tran vr_level find v(vr) at=release
    echo "$&vr_level $&vout" >> model_vr_points.txt
  else
    echo "missing row $&n" >> model_vr_points.txt
  end
  let k = k + 1
end
.endc
.end
