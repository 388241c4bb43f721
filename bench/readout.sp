wascol readout: a zero-current and a full-scale row of a 13-row frame
.include ../circuit/wascol_column.spice
.include sequencer.inc
.include replica.inc

* supply and references through their source impedance
.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50

* The full-scale row comes first (row 0 of frame 0) with the test current on
* from the start, and the zero-current row second. The gate is switched off
* while row 0 is back in reset, because switching it on couples the gate step
* onto the small det node, which then takes several hundred ns to come back.
vtest_on test_on 0 pwl(0 1 14.2u 1 14.21u 0)
bvtest vtest_src 0 v = v(vtest_bias)*v(test_on)
rvtest vtest_src vtest 1k

* sequencer: normal mode, tint 250 clocks (12.5 us), 13 rows
vrst_n rst_n 0 pwl(0 0 100n 0 102n {vdd})
vstart start 0 pwl(0 0 1.5u 0 1.502u {vdd})
vmode mode 0 0
vtint tint_code 0 250
vrows rows_code 0 12

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

* The test current is read from the bus of a second pixel, same devices and
* same vdi and vtest, selected beside the column with its bus held at vref, so
* that its det sits where the column's own pixel's does during a transfer.
xpix_meter bus_meter vdd vdd 0 vr_meter vref vdi vtest det_meter vdd 0 wascol_pixel
vvr_meter vr_meter 0 {vr}
vbus_meter bus_meter 0 {vref}

.control
save v(out) v(sel) v(rst) v(vr) v(vdd) i(vbus_meter) i(vsupply) v(xcol.xpix.pix)
tran 1n 27.7u 0 10n

* test current, in idle before the first row
meas tran imeter avg i(vbus_meter) from=1.0u to=1.4u
let itest = -imeter

* row 0 of frame 0 (full scale) and of frame 1 (zero current)
meas tran sel_fall1 when v(sel)=0.5 fall=1
meas tran sel_fall2 when v(sel)=0.5 fall=2
meas tran release1 when v(rst)=0.5 fall=1
let before_release = release1 - 2n
meas tran pix_first find v(xcol.xpix.pix) at=before_release
meas tran vr_first find v(vr) at=before_release

* clocks 15 and 19 of the row, the ends of the valid window
let t_full = sel_fall1 + 375n
let t_full_early = sel_fall1 + 175n
let t_zero = sel_fall2 + 375n
let t_zero_early = sel_fall2 + 175n
meas tran vzero find v(out) at=t_zero
meas tran vzero_early find v(out) at=t_zero_early
meas tran vfull find v(out) at=t_full
meas tran vfull_early find v(out) at=t_full_early

* power over frame 1
meas tran isupply avg i(vsupply) from=14.5u to=27.5u
meas tran vsupply_avg avg v(vdd) from=14.5u to=27.5u

let tint = 250*50n
let charge_fc = itest*tint*1e15
let cg = 1e3*(vfull - vzero)/charge_fc
let power = -1e3*isupply*vsupply_avg
let pix_err = abs(1e3*(pix_first - vr_first))
let droop_zero = 1e3*abs(vzero - vzero_early)
let droop_full = 1e3*abs(vfull - vfull_early)
let droop = max(droop_zero, droop_full)
let vzero_mv = 1e3*vzero
let vfull_mv = 1e3*vfull
let itest_na = 1e9*itest

echo "itest_na = $&itest_na"
echo "vzero_mv = $&vzero_mv"
echo "vfull_mv = $&vfull_mv"
echo "charge_fc = $&charge_fc"
echo "cg_mv_per_fc = $&cg"
echo "power_mw = $&power"
echo "pix_start_err_mv = $&pix_err"
echo "hold_droop_mv = $&droop"
.endc
.end
