wascol model bench: closed-loop charge gain, offset, settling and test mode of the column
.include ../circuit/wascol_column.spice
.include model_step.inc

.include supplies.inc
vvtest vtest 0 0

* Fourteen row slots of 20 clocks from 0.5 us: the amplifier reset in clocks 0
* to 4, sample from clock 0 to 11, read at clock 19.5. Slots 0 to 7 step a
* known MIM into vg, slot 8 selects the dark pixel (Tint of 7 clocks), and
* slots 9 to 13 are the test mode's five Vref steps.
vamp_rst amp_rst_src 0 pulse({vdd} 0 0.7u 2n 2n 798n 1u)
vsample sample_src 0 pulse(0 {vdd} 0.5u 2n 2n 548n 1u)
vrst rst_src 0 pwl(0 {vdd} 8.7u {vdd} 8.702u 0 9.15u 0 9.152u {vdd})
vsel sel_src 0 pwl(0 0 8.75u 0 8.752u {vdd} 9.1u {vdd} 9.102u 0)
vamp_rst_b amp_rst_b_src 0 pulse(0 {vdd} 0.7u 2n 2n 798n 1u)
vsample_b sample_b_src 0 pulse({vdd} 0 0.5u 2n 2n 548n 1u)
vrst_b rst_b_src 0 pwl(0 0 8.7u 0 8.702u {vdd} 9.15u {vdd} 9.152u 0)
vsel_b sel_b_src 0 pwl(0 {vdd} 8.75u {vdd} 8.752u 0 9.1u 0 9.102u {vdd})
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
vcomp comp_src 0 pwl(0 0 8.75u 0 8.752u {vdd})
vcomp_b comp_b_src 0 pwl(0 {vdd} 8.75u {vdd} 8.752u 0)
rs_comp comp_src comp 200
rs_comp_b comp_b_src comp_b 200

* Known MIM into vg. Its bottom plate steps up by step1 to step8 at clock 5
* and returns inside the next reset; the bench sets the steps so that the
* outputs run from below the zero level to near the reset level.
xstep vg step_bot wascol_model_step
vstep step_bot 0 pwl(0 0.3 0.75u 0.3 0.752u {0.3 + step1} 1.55u {0.3 + step1} 1.552u 0.3
+ 1.75u 0.3 1.752u {0.3 + step2} 2.55u {0.3 + step2} 2.552u 0.3
+ 2.75u 0.3 2.752u {0.3 + step3} 3.55u {0.3 + step3} 3.552u 0.3
+ 3.75u 0.3 3.752u {0.3 + step4} 4.55u {0.3 + step4} 4.552u 0.3
+ 4.75u 0.3 4.752u {0.3 + step5} 5.55u {0.3 + step5} 5.552u 0.3
+ 5.75u 0.3 5.752u {0.3 + step6} 6.55u {0.3 + step6} 6.552u 0.3
+ 6.75u 0.3 6.752u {0.3 + step7} 7.55u {0.3 + step7} 7.552u 0.3
+ 7.75u 0.3 7.752u {0.3 + step8} 8.55u {0.3 + step8} 8.552u 0.3)

* Vref steps down by 25 + 31.25 (n - 1) mV from clock 5 to the next reset,
* with the tester's 10 ns edges
vvref vref_src 0 pwl(0 {vref}
+ 9.75u {vref} 9.76u {vref - 0.025} 10.5u {vref - 0.025} 10.51u {vref}
+ 10.75u {vref} 10.76u {vref - 0.05625} 11.5u {vref - 0.05625} 11.51u {vref}
+ 11.75u {vref} 11.76u {vref - 0.0875} 12.5u {vref - 0.0875} 12.51u {vref}
+ 12.75u {vref} 12.76u {vref - 0.11875} 13.5u {vref - 0.11875} 13.51u {vref}
+ 13.75u {vref} 13.76u {vref - 0.15} 14.5u {vref - 0.15} 14.51u {vref})
rvref vref_src vref 50

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

.control
save v(out) v(amp_out) v(vg) v(vref) v(sel) v(step_bot)
tran 0.5n 14.5u 0 2n

* amplifier input offset in the first reset
meas tran vg_reset find v(vg) at=0.65u
meas tran vref_reset find v(vref) at=0.65u
let vg_offset = vg_reset - vref_reset
echo "vg_offset_v = $&vg_offset"

* The amplifier's input, vg - vref, is read just before the sample edge,
* where the held output is taken.
echo "slot step_v vref_v vout_v amp_out_v vin_v" > model_core_points.txt
let k = 0
while k < 14
  let t_slot = 0.5u + k*1u
  let t_before = t_slot + 240n
  let t_after = t_slot + 500n
  let t_held = t_slot + 545n
  let t_read = t_slot + 975n
  meas tran bot_before find v(step_bot) at=t_before
  meas tran bot_after find v(step_bot) at=t_after
  meas tran vref_level find v(vref) at=t_after
  meas tran vout find v(out) at=t_read
  meas tran amp_level find v(amp_out) at=t_held
  meas tran vg_held find v(vg) at=t_held
  meas tran vref_held find v(vref) at=t_held
  let step = bot_after - bot_before
  let vin = vg_held - vref_held
  echo "$&k $&step $&vref_level $&vout $&amp_level $&vin" >> model_core_points.txt
  let k = k + 1
end

* amplifier output after the dark pixel's select edge
let half = vecmax(v(sel))/2
meas tran t_select when v(sel)=half rise=1
echo "select_time_s = $&t_select"
wrdata model_core_settle.txt v(amp_out)
.endc
.end
