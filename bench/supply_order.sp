wascol supply order: Vr and Vref up 1 us before vdd, then a zero-current row
.include ../circuit/wascol_column.spice
.include sequencer.inc

* column with the references first
vsupply_late vdd_late_src 0 pwl(0 0 1u 0 1.1u {vdd})
rsupply_late vdd_late_src vdd_late 0.5
vvr_late vr_late_src 0 {vr}
rvr_late vr_late_src vr_late 50
vvref_late vref_late_src 0 {vref}
rvref_late vref_late_src vref_late 50

* column with every supply up together, for comparison
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vvr vr_src 0 {vr}
rvr vr_src vr 50
vvref vref_src 0 {vref}
rvref vref_src vref 50

vvdi vdi_src 0 {vdi}
rvdi vdi_src vdi 50
vvtest vtest 0 0

* one-row frame, shortest integration, started once both supplies are up
vrst_n rst_n 0 pwl(0 0 2u 0 2.002u {vdd})
vstart start 0 pwl(0 0 3u 0 3.002u {vdd})
vmode mode 0 0
vtint tint_code 0 7
vrows rows_code 0 0

xlate out_late vg_late amp_late amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr_late vref_late vdi vtest vdd_late 0 wascol_column
cload_late out_late 0 5p
xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(out_late) v(sel) i(vvr_late) i(vvref_late) v(vdd_late)
tran 1n 4.2u 0 10n
meas tran ivr_peak max i(vvr_late) from=0.05u to=0.95u
meas tran ivr_before find i(vvr_late) at=0.95u
meas tran ivref_before find i(vvref_late) at=0.95u
meas tran sel_fall when v(sel)=0.5 fall=1
let t_read = sel_fall + 375n
meas tran vout find v(out) at=t_read
meas tran vout_late find v(out_late) at=t_read
let ivr_before_ma = -1e3*ivr_before
let ivref_before_ma = -1e3*ivref_before
let zero_mv = 1e3*vout
let zero_late_mv = 1e3*vout_late
let zero_shift_mv = 1e3*abs(vout_late - vout)
echo "ivr_before_ma = $&ivr_before_ma"
echo "ivref_before_ma = $&ivref_before_ma"
echo "zero_mv = $&zero_mv"
echo "zero_late_mv = $&zero_late_mv"
echo "zero_shift_mv = $&zero_shift_mv"
.endc
.end
