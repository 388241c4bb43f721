wascol zero level: one zero-current row through the sequencer
.include ../circuit/wascol_column.spice

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvtest vtest 0 0

* The sequencer's outputs from its Icarus run (make stimulus): one-row
* frames from 1 us, shortest integration
.include "$ROOT/build/stimulus/zero.inc"

* trtol as ngspice forced it with the live sequencer's XSPICE devices
.option trtol=1

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(sel)
tran 1n 2.2u 0 10n
meas tran sel_fall when v(sel)=0.5 fall=1
let t_read = sel_fall + 375n
meas tran vout find v(out) at=t_read
let vout_mv = 1e3*vout
echo "vout_mv = $&vout_mv"
.endc
.end
