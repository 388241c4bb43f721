wascol model bench: zero-current rows of the column at five Vr points
.include ../circuit/wascol_column.spice
.include sequencer.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vvdi vdi_src 0 {vdi}
rvdi vdi_src vdi 50
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvtest vtest 0 0

* One row of Tint code 7 every 2 us from 1.5 us. Vr moves with 100 ns edges
* while the sequencer is idle and the pixel is held in reset, 0.5 us before
* the next start.
vvr vr_src 0 pwl(0 1.30
+ 2.9u 1.30 3.0u 1.40 4.9u 1.40 5.0u 1.45 6.9u 1.45 7.0u 1.50 8.9u 1.50 9.0u 1.55)
rvr vr_src vr 50
vrst_n rst_n 0 pwl(0 0 100n 0 102n {vdd})
vstart start 0 pwl(0 0
+ 1.5u 0 1.502u {vdd} 1.8u {vdd} 1.802u 0 3.5u 0 3.502u {vdd} 3.8u {vdd} 3.802u 0
+ 5.5u 0 5.502u {vdd} 5.8u {vdd} 5.802u 0 7.5u 0 7.502u {vdd} 7.8u {vdd} 7.802u 0
+ 9.5u 0 9.502u {vdd} 9.8u {vdd} 9.802u 0)
vtint tint_code 0 7
vmode mode 0 0
vrows rows_code 0 12

xcol out vg amp_out amp_rst sel rst sample vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(sel) v(rst) v(vr)
tran 1n 10.8u 0 10n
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
