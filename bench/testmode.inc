* Test-mode run shared by the testmode decks: five Vref steps and the AC reference
.include ../circuit/wascol_column.spice
.include sequencer.inc

.include supplies.inc
vvtest vtest 0 0

* The tester's Vref source steps down by 25 + 31.25 (n - 1) mV as vref_step
* asks for point n, with a 10 ns time constant.
bvref vref_src 0 v = {vref} - u(v(step_code) - 0.5)*(0.025 + 0.03125*(v(step_code) - 1))
bstep step_code 0 v = (4*v(step2) + 2*v(step1) + v(step0))/{vdd}
rvref vref_src vref 50
cvref vref 0 200p

vrst_n rst_n 0 pwl(0 0 100n 0 102n {vdd})
vstart start 0 pwl(0 0 1.0u 0 1.002u {vdd})
vmode mode 0 {vdd}
vtint tint_code 0 250
vrows rows_code 0 12

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

* Reference: a second column at the third point's levels, reset and select
* open, Vref held. A 5 mV sine at 1 MHz on vg gives all the capacitance at vg
* from the quadrature part of its current, and a 5 mV sine at 1.5 MHz on
* amp_out gives, from the same current, the feedback capacitance between vg
* and amp_out (Ca with its plate and strap capacitance and the open reset
* switch), which is taken off. An .ac after the transient is not used because
* d_cosim is set up again with no ports for a second analysis.
vref_ac vref_ac 0 {vref - 0.0875}
vvg_ac vg_ac 0 sin({vref - 0.0875} 5m 1meg)
vamp_ac amp_out_ac 0 sin(0.5 5m 1.5meg)
vlow_ac low_ac 0 0
vhigh_ac high_ac 0 {vdd}
xcol_ac out_ac vg_ac amp_out_ac low_ac high_ac low_ac high_ac high_ac low_ac low_ac high_ac high_ac low_ac vr vref_ac vdi vtest vdd 0 wascol_column
cload_ac out_ac 0 5p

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

* C = -2/(T A omega) * integral of i cos(omega t) over whole periods; the
* window holds 4 periods of the vg drive and 6 of the amp_out drive
let omega = 2*pi*1e6
let omega_amp = 2*pi*1.5e6
let i_vg_cos = i(vvg_ac)*cos(omega*time)
let i_amp_cos = i(vvg_ac)*cos(omega_amp*time)
meas tran q_vg integ i_vg_cos from=1u to=5u
meas tran q_amp integ i_amp_cos from=1u to=5u
let c_total = -2*q_vg/(4u*5m*omega)
let c_a = 2*q_amp/(4u*5m*omega_amp)
let cx_pf = 1e12*(c_total - c_a)
let ca_pf = 1e12*c_a
echo "cx_pf ca_pf" > testmode_ac.txt
echo "$&cx_pf $&ca_pf" >> testmode_ac.txt
echo "cx_pf = $&cx_pf"
echo "ca_pf = $&ca_pf"
.endc
