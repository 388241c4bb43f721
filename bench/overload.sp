wascol overload recovery: a zero-current row after overloaded rows against one after a zero row
.include ../circuit/wascol_column.spice

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50

* One-row frames of tint 7, one row a microsecond as the sequencer gives them:
* amplifier reset at clocks 0 to 4, sample from 0, select 5 to 12, sample edge at 11, pixel
* reset from 13 to the next row's clock 4. Rows 0 and 1 read zero current,
* rows 2 and 3 run the test gate at 1.0 V and row 4 reads zero current again.
.param row = 1u
.param t0 = 0.5u
vamp_rst amp_rst_src 0 pwl(0 {vdd}
+ {t0+200n} {vdd} {t0+202n} 0 {t0+row} 0 {t0+row+2n} {vdd}
+ {t0+row+200n} {vdd} {t0+row+202n} 0 {t0+2*row} 0 {t0+2*row+2n} {vdd}
+ {t0+2*row+200n} {vdd} {t0+2*row+202n} 0 {t0+3*row} 0 {t0+3*row+2n} {vdd}
+ {t0+3*row+200n} {vdd} {t0+3*row+202n} 0 {t0+4*row} 0 {t0+4*row+2n} {vdd}
+ {t0+4*row+200n} {vdd} {t0+4*row+202n} 0)
vrst rst_src 0 pwl(0 {vdd}
+ {t0+200n} {vdd} {t0+202n} 0 {t0+650n} 0 {t0+652n} {vdd}
+ {t0+row+200n} {vdd} {t0+row+202n} 0 {t0+row+650n} 0 {t0+row+652n} {vdd}
+ {t0+2*row+200n} {vdd} {t0+2*row+202n} 0 {t0+2*row+650n} 0 {t0+2*row+652n} {vdd}
+ {t0+3*row+200n} {vdd} {t0+3*row+202n} 0 {t0+3*row+650n} 0 {t0+3*row+652n} {vdd}
+ {t0+4*row+200n} {vdd} {t0+4*row+202n} 0 {t0+4*row+650n} 0 {t0+4*row+652n} {vdd})
vsel sel_src 0 pwl(0 0
+ {t0+250n} 0 {t0+252n} {vdd} {t0+600n} {vdd} {t0+602n} 0
+ {t0+row+250n} 0 {t0+row+252n} {vdd} {t0+row+600n} {vdd} {t0+row+602n} 0
+ {t0+2*row+250n} 0 {t0+2*row+252n} {vdd} {t0+2*row+600n} {vdd} {t0+2*row+602n} 0
+ {t0+3*row+250n} 0 {t0+3*row+252n} {vdd} {t0+3*row+600n} {vdd} {t0+3*row+602n} 0
+ {t0+4*row+250n} 0 {t0+4*row+252n} {vdd} {t0+4*row+600n} {vdd} {t0+4*row+602n} 0)
vsample sample_src 0 pwl(0 0
+ {t0+0n} 0 {t0+2n} {vdd} {t0+550n} {vdd} {t0+552n} 0
+ {t0+row+0n} 0 {t0+row+2n} {vdd} {t0+row+550n} {vdd} {t0+row+552n} 0
+ {t0+2*row+0n} 0 {t0+2*row+2n} {vdd} {t0+2*row+550n} {vdd} {t0+2*row+552n} 0
+ {t0+3*row+0n} 0 {t0+3*row+2n} {vdd} {t0+3*row+550n} {vdd} {t0+3*row+552n} 0
+ {t0+4*row+0n} 0 {t0+4*row+2n} {vdd} {t0+4*row+550n} {vdd} {t0+4*row+552n} 0)
* complements, and the compensation device's gate with the select's timing
bamp_rst_b amp_rst_b_src 0 v = {vdd} - v(amp_rst_src)
brst_b rst_b_src 0 v = {vdd} - v(rst_src)
bsel_b sel_b_src 0 v = {vdd} - v(sel_src)
bsample_b sample_b_src 0 v = {vdd} - v(sample_src)
bcomp comp_src 0 v = v(sel_src)
bcomp_b comp_b_src 0 v = {vdd} - v(sel_src)
rs_amp_rst amp_rst_src amp_rst 200
rs_rst rst_src rst 200
rs_sel sel_src sel 200
rs_sample sample_src sample 200
rs_comp comp_src comp 200
rs_amp_rst_b amp_rst_b_src amp_rst_b 200
rs_rst_b rst_b_src rst_b 200
rs_sel_b sel_b_src sel_b 200
rs_sample_b sample_b_src sample_b 200
rs_comp_b comp_b_src comp_b 200

* Test gate switched while the pixel is in reset, through a tester's 1 kOhm
vvtest vtest_src 0 pwl(0 0
+ {t0+row+700n} 0 {t0+row+720n} 1.0 {t0+3*row+700n} 1.0 {t0+3*row+720n} 0)
rvtest vtest_src vtest 1k

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.option reltol=1e-4
.control
save v(out) v(rst) v(xcol.det) v(xcol.xpix.pix)
tran 0.5n 5.5u 0 2n

* rows 1 and 4, read at clock 19, with det at the pixel reset's release and
* pix 5 ns before the select
let t_read_reference = 0.5u + 1u + 975n
let t_read_overload = 0.5u + 4u + 975n
let failed = 0
let release_reference = -1
let release_overload = -1
meas tran release_reference when v(rst)=0.5 fall=2
meas tran release_overload when v(rst)=0.5 fall=5
if release_reference < 0
  let failed = 1
end
if release_overload < 0
  let failed = 1
end
let t_det_reference = release_reference + 10n
let t_det_overload = release_overload + 10n
let vout_reference = -1
let vout_overload = -1
let det_reference = -1
let det_overload = -1
let det_overload_low = -1
let pix_reference = -1
let pix_overload = -1
meas tran vout_reference find v(out) at=t_read_reference
meas tran vout_overload find v(out) at=t_read_overload
meas tran det_reference find v(xcol.det) at=t_det_reference
meas tran det_overload find v(xcol.det) at=t_det_overload
meas tran det_overload_low min v(xcol.det) from=3.0u to=4.1u
meas tran pix_reference find v(xcol.xpix.pix) at=1.745u
meas tran pix_overload find v(xcol.xpix.pix) at=4.745u
if vout_reference < 0
  let failed = 1
end
if vout_overload < 0
  let failed = 1
end
if det_reference < 0
  let failed = 1
end
if det_overload < 0
  let failed = 1
end
if pix_reference < 0
  let failed = 1
end
if pix_overload < 0
  let failed = 1
end

if failed > 0
  echo "overload: a measure failed"
  quit 1
end
let recovery = 1e3*abs(vout_overload - vout_reference)
let pix_memory = 1e6*abs(pix_overload - pix_reference)
let vout_reference_mv = 1e3*vout_reference
let vout_overload_mv = 1e3*vout_overload
echo "vout_reference_mv = $&vout_reference_mv"
echo "vout_overload_mv = $&vout_overload_mv"
echo "det_start_reference_v = $&det_reference"
echo "det_start_overload_v = $&det_overload"
echo "det_overload_low_v = $&det_overload_low"
echo "pix_memory_uv = $&pix_memory"
echo "recovery_mv = $&recovery"
.endc
.end
