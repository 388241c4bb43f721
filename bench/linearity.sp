wascol linearity: integration-time sweep of 11 rows through the sequencer
.include ../circuit/wascol_column.spice
.include replica.inc

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
rvtest vtest_bias vtest 1k

* The sequencer's outputs from its Icarus run, written by make stimulus: Tint
* codes 7 to 250 clocks in ten equal steps, each started for one row of a
* 13-row frame and stopped, the next start max(tint, 11) + 18 clocks later.
* No live clock, because ngspice's restarts at its corners set the run time.
.include "$ROOT/build/stimulus/linearity.inc"

* With no live clock the steps grow to the 50 ns limit between edges, so
* reltol is tightened to hold each point within 0.1 mV of the live deck's.
.option reltol=2e-4

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(sel) v(vr) v(xcol.xpix.pix)
tran 1n 82.25u 0 50n
compose codes values 7 31 56 80 104 128 153 177 201 226 250
echo "tint_s vout_v" > linearity_points.txt
let k = 0
while k < 11
  let n = k + 1
  let sel_fall = -1
  meas tran sel_fall when v(sel)=0.5 fall=$&n
  if sel_fall > 0
    let t_read = sel_fall + 375n
    let vout = -1
    meas tran vout find v(out) at=t_read
    let tint = codes[k]*50n
    echo "$&tint $&vout" >> linearity_points.txt
    if k = 0
      let t_pix = sel_fall - 350n
      meas tran pix_sel find v(xcol.xpix.pix) at=t_pix
      meas tran vr_sel find v(vr) at=t_pix
      let pix_drop = 1e3*(vr_sel - pix_sel)
    end
  else
    echo "missing row $&n" >> linearity_points.txt
  end
  let k = k + 1
end
echo "pix_drop_first_mv = $&pix_drop"
.endc
.end
