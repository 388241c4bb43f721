wascol model bench: closed-loop charge gain, offset, settling and test mode of the column
.include ../circuit/wascol_column.spice
.include model_step.inc

.include supplies.inc
vvtest vtest 0 0

* Eleven row slots of 20 clocks from 0.5 us: the amplifier reset in clocks 0
* to 4, sample from clock 0 to 11, read at clock 19.5. Slots 0 to 4 step a
* known MIM into vg, slot 5 selects the dark pixel (Tint of 7 clocks), and
* slots 6 to 10 are the test mode's five Vref steps.
vamp_rst amp_rst_src 0 pulse({vdd} 0 0.7u 2n 2n 798n 1u)
vsample sample_src 0 pulse(0 {vdd} 0.5u 2n 2n 548n 1u)
vrst rst_src 0 pwl(0 {vdd} 5.7u {vdd} 5.702u 0 6.15u 0 6.152u {vdd})
vsel sel_src 0 pwl(0 0 5.75u 0 5.752u {vdd} 6.1u {vdd} 6.102u 0)
vamp_rst_b amp_rst_b_src 0 pulse(0 {vdd} 0.7u 2n 2n 798n 1u)
vsample_b sample_b_src 0 pulse({vdd} 0 0.5u 2n 2n 548n 1u)
vrst_b rst_b_src 0 pwl(0 0 5.7u 0 5.702u {vdd} 6.15u {vdd} 6.152u 0)
vsel_b sel_b_src 0 pwl(0 {vdd} 5.75u {vdd} 5.752u 0 6.1u 0 6.102u {vdd})
rs_amp_rst amp_rst_src amp_rst 200
rs_sample sample_src sample 200
rs_rst rst_src rst 200
rs_sel sel_src sel 200
rs_amp_rst_b amp_rst_b_src amp_rst_b 200
rs_sample_b sample_b_src sample_b 200
rs_rst_b rst_b_src rst_b 200
rs_sel_b sel_b_src sel_b 200

* The compensation device stays on through the MIM slots, turns off with the
* pixel's select and stays off through the test mode, as the sequencer holds it.
vcomp comp_src 0 pwl(0 0 5.75u 0 5.752u {vdd})
vcomp_b comp_b_src 0 pwl(0 {vdd} 5.75u {vdd} 5.752u 0)
rs_comp comp_src comp 200
rs_comp_b comp_b_src comp_b 200

* Known MIM into vg. Its bottom plate steps up by step1 to step5 at clock 5
* and returns inside the next reset; the bench sets the steps so that the
* charges span the pixel's over the integration-time sweep.
xstep vg step_bot wascol_model_step
vstep step_bot 0 pwl(0 0.3 0.75u 0.3 0.752u {0.3 + step1} 1.55u {0.3 + step1} 1.552u 0.3
+ 1.75u 0.3 1.752u {0.3 + step2} 2.55u {0.3 + step2} 2.552u 0.3
+ 2.75u 0.3 2.752u {0.3 + step3} 3.55u {0.3 + step3} 3.552u 0.3
+ 3.75u 0.3 3.752u {0.3 + step4} 4.55u {0.3 + step4} 4.552u 0.3
+ 4.75u 0.3 4.752u {0.3 + step5} 5.55u {0.3 + step5} 5.552u 0.3)

* Vref steps down by 25 + 31.25 (n - 1) mV from clock 5 to the next reset,
* with the tester's 10 ns edges
vvref vref_src 0 pwl(0 {vref}
+ 6.75u {vref} 6.76u {vref - 0.025} 7.5u {vref - 0.025} 7.51u {vref}
+ 7.75u {vref} 7.76u {vref - 0.05625} 8.5u {vref - 0.05625} 8.51u {vref}
+ 8.75u {vref} 8.76u {vref - 0.0875} 9.5u {vref - 0.0875} 9.51u {vref}
+ 9.75u {vref} 9.76u {vref - 0.11875} 10.5u {vref - 0.11875} 10.51u {vref}
+ 10.75u {vref} 10.76u {vref - 0.15} 11.5u {vref - 0.15} 11.51u {vref})
rvref vref_src vref 50

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(amp_out) v(vg) v(vref) v(sel) v(step_bot)
tran 0.5n 11.5u 0 2n

* amplifier input offset in the first reset
meas tran vg_reset find v(vg) at=0.65u
meas tran vref_reset find v(vref) at=0.65u
let vg_offset = vg_reset - vref_reset
echo "vg_offset_v = $&vg_offset"

echo "slot step_v vref_v vout_v" > model_core_points.txt
let k = 0
while k < 11
  let t_slot = 0.5u + k*1u
  let t_before = t_slot + 240n
  let t_after = t_slot + 500n
  let t_read = t_slot + 975n
  meas tran bot_before find v(step_bot) at=t_before
  meas tran bot_after find v(step_bot) at=t_after
  meas tran vref_level find v(vref) at=t_after
  meas tran vout find v(out) at=t_read
  let step = bot_after - bot_before
  echo "$&k $&step $&vref_level $&vout" >> model_core_points.txt
  let k = k + 1
end

* amplifier output after the dark pixel's select edge
let half = vecmax(v(sel))/2
meas tran t_select when v(sel)=half rise=1
echo "select_time_s = $&t_select"
wrdata model_core_settle.txt v(amp_out)
.endc
.end
