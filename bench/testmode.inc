* Test-mode run shared by the testmode decks: five Vref steps and the AC reference
.include ../circuit/wascol_column.spice

.include supplies.inc
vvtest vtest 0 0

* The tester's Vref source steps down by 25 + 31.25 (n - 1) mV as vref_step
* asks for point n, with a 10 ns time constant.
bvref vref_src 0 v = {vref} - u(v(step_code) - 0.5)*(0.025 + 0.03125*(v(step_code) - 1))
bstep step_code 0 v = (4*v(step2) + 2*v(step1) + v(step0))/{vdd}
rvref vref_src vref 50
cvref vref 0 200p

* The sequencer's outputs from its Icarus run, written by make stimulus: the
* test mode started at 1 us with tint 250 and 13 rows. No live clock, because
* ngspice's restarts at its corners set the run time.
.include "$ROOT/build/stimulus/testmode.inc"

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

* Reference: a second column at the third point's levels, reset and select
* open, Vref held. An .ac drive on vg gives all the capacitance at vg, and one
* on amp_out gives, from the same source's current, the feedback capacitance
* between vg and amp_out (Ca with its plate and strap capacitance and the open
* reset switch), which is taken off.
vref_ac vref_ac 0 {vref - 0.0875}
vvg_ac vg_ac 0 dc {vref - 0.0875} ac 1
vamp_ac amp_out_ac 0 dc 0.5 ac 0
vlow_ac low_ac 0 0
vhigh_ac high_ac 0 {vdd}
xcol_ac out_ac vg_ac amp_out_ac low_ac high_ac low_ac high_ac high_ac low_ac low_ac high_ac high_ac low_ac vr vref_ac vdi vtest vdd 0 wascol_column
cload_ac out_ac 0 5p

* With no live clock the steps grow to the 10 ns limit between edges, so
* reltol is tightened as in the linearity deck.
.option reltol=2e-4

.control
save v(out) v(sample) v(vref) v(vg) i(vvg_ac)
tran 1n 6.2u 0 10n
echo "step vref_v vout_v vg_v" > testmode_points.txt
let k = 1
while k <= 5
  let sample_fall = -1
  meas tran sample_fall when v(sample)=0.5 fall=$&k
  if sample_fall > 0
    let t_read = sample_fall + 425n
    let t_level = sample_fall - 25n
    meas tran vout find v(out) at=t_read
    meas tran vref_level find v(vref) at=t_level
    meas tran vg_level find v(vg) at=t_level
    echo "$&k $&vref_level $&vout $&vg_level" >> testmode_points.txt
  else
    echo "missing point $&k" >> testmode_points.txt
  end
  let k = k + 1
end

ac lin 1 1meg 1meg
let c_total = -imag(i(vvg_ac))/(2*pi*1meg)
set c_total = "$&c_total"
alter vvg_ac acmag = 0
alter vamp_ac acmag = 1
ac lin 1 1meg 1meg
let c_a = imag(i(vvg_ac))/(2*pi*1meg)
let c_total = $c_total
let cx_pf = 1e12*(c_total - c_a)
let ca_pf = 1e12*c_a
echo "cx_pf ca_pf" > testmode_ac.txt
echo "$&cx_pf $&ca_pf" >> testmode_ac.txt
echo "cx_pf = $&cx_pf"
echo "ca_pf = $&ca_pf"
.endc
