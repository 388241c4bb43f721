* Two columns on one sequencer in its 13-row frame with tint 250: row 0 of
* frame 1 is read in both, after a frame 0 that differed only in the test gate
.include ../circuit/wascol_column.spice
.include sequencer.inc
.include replica.inc

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50

* The including deck gives each column's test gate, vtest_a_src and
* vtest_b_src, switched at 14.2 us while row 0 is back in reset.
vtest_first first_frame 0 pwl(0 1 14.2u 1 14.21u 0)
rvtest_a vtest_a_src vtest_a 1k
rvtest_b vtest_b_src vtest_b 1k

vrst_n rst_n 0 pwl(0 0 100n 0 102n {vdd})
vstart start 0 pwl(0 0 1.5u 0 1.502u {vdd})
vmode mode 0 0
vtint tint_code 0 250
vrows rows_code 0 12

xcol_a out_a vg_a amp_a amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest_a vdd 0 wascol_column
cload_a out_a 0 5p
xcol_b out_b vg_b amp_b amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest_b vdd 0 wascol_column
cload_b out_b 0 5p

.control
save v(out_a) v(out_b) v(sel) v(rst) v(xcol_a.det) v(xcol_b.det)
tran 1n 27.7u 0 10n

* row 0 of frames 0 and 1 at clock 19, det 10 ns after frame 1's release
let failed = 0
let sel_first = -1
let sel_fall = -1
let release = -1
meas tran sel_first when v(sel)=0.5 fall=1
meas tran sel_fall when v(sel)=0.5 fall=2
meas tran release when v(rst)=0.5 fall=2
if sel_first < 0
  let failed = 1
end
if sel_fall < 0
  let failed = 1
end
if release < 0
  let failed = 1
end
if failed > 0
  echo "lag: a row edge was not found"
  quit 1
end
let t_first = sel_first + 375n
let t_read = sel_fall + 375n
let t_det = release + 10n
meas tran first_a find v(out_a) at=t_first
meas tran first_b find v(out_b) at=t_first
meas tran vout_a find v(out_a) at=t_read
meas tran vout_b find v(out_b) at=t_read
meas tran det_a find v(xcol_a.det) at=t_det
meas tran det_b find v(xcol_b.det) at=t_det
let lag = 1e3*(vout_a - vout_b)
let vout_a_mv = 1e3*vout_a
let vout_b_mv = 1e3*vout_b
let first_a_mv = 1e3*first_a
let first_b_mv = 1e3*first_b
echo "first_a_mv = $&first_a_mv"
echo "first_b_mv = $&first_b_mv"
echo "vout_a_mv = $&vout_a_mv"
echo "vout_b_mv = $&vout_b_mv"
echo "det_start_a_v = $&det_a"
echo "det_start_b_v = $&det_b"
echo "lag_mv = $&lag"
.endc
