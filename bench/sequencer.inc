* wascol_seq in Icarus through d_cosim, with its bridges
* The including deck drives rst_n, start and mode as logic levels, and tint_code
* and rows_code as voltages equal to the integer codes.

* The clock reaches only the bridge into the sequencer. Its 5 ns ramps cross
* mid-supply at 26 and 51 ns, where 2 ns ramps from 25 ns did, and let ngspice
* take longer steps after each corner.
vclk clk 0 pulse(0 {vdd} 23.5n 5n 5n 20n 50n)

* code bits
bt7 tint7 0 v = {vdd}*(floor(v(tint_code)/128+1e-3) - 2*floor(v(tint_code)/256+1e-3))
bt6 tint6 0 v = {vdd}*(floor(v(tint_code)/64+1e-3) - 2*floor(v(tint_code)/128+1e-3))
bt5 tint5 0 v = {vdd}*(floor(v(tint_code)/32+1e-3) - 2*floor(v(tint_code)/64+1e-3))
bt4 tint4 0 v = {vdd}*(floor(v(tint_code)/16+1e-3) - 2*floor(v(tint_code)/32+1e-3))
bt3 tint3 0 v = {vdd}*(floor(v(tint_code)/8+1e-3) - 2*floor(v(tint_code)/16+1e-3))
bt2 tint2 0 v = {vdd}*(floor(v(tint_code)/4+1e-3) - 2*floor(v(tint_code)/8+1e-3))
bt1 tint1 0 v = {vdd}*(floor(v(tint_code)/2+1e-3) - 2*floor(v(tint_code)/4+1e-3))
bt0 tint0 0 v = {vdd}*(floor(v(tint_code)+1e-3) - 2*floor(v(tint_code)/2+1e-3))
br6 rows6 0 v = {vdd}*(floor(v(rows_code)/64+1e-3) - 2*floor(v(rows_code)/128+1e-3))
br5 rows5 0 v = {vdd}*(floor(v(rows_code)/32+1e-3) - 2*floor(v(rows_code)/64+1e-3))
br4 rows4 0 v = {vdd}*(floor(v(rows_code)/16+1e-3) - 2*floor(v(rows_code)/32+1e-3))
br3 rows3 0 v = {vdd}*(floor(v(rows_code)/8+1e-3) - 2*floor(v(rows_code)/16+1e-3))
br2 rows2 0 v = {vdd}*(floor(v(rows_code)/4+1e-3) - 2*floor(v(rows_code)/8+1e-3))
br1 rows1 0 v = {vdd}*(floor(v(rows_code)/2+1e-3) - 2*floor(v(rows_code)/4+1e-3))
br0 rows0 0 v = {vdd}*(floor(v(rows_code)+1e-3) - 2*floor(v(rows_code)/2+1e-3))

a_in [clk rst_n start mode tint7 tint6 tint5 tint4 tint3 tint2 tint1 tint0
+ rows6 rows5 rows4 rows3 rows2 rows1 rows0]
+ [d_clk d_rst_n d_start d_mode d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] wascol_to_digital

* outputs in declaration order: amp_rst sample vref_step[2:0] valid sel rst row
* rst_row rst_release comp, then the complements amp_rst_b sample_b sel_b rst_b comp_b
a_seq [d_clk d_rst_n d_start d_mode d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0]
+ [d_amp_rst d_sample d_step2 d_step1 d_step0 d_valid d_sel d_rst
+ d_row6 d_row5 d_row4 d_row3 d_row2 d_row1 d_row0
+ d_rrow6 d_rrow5 d_rrow4 d_rrow3 d_rrow2 d_rrow1 d_rrow0 d_release d_comp
+ d_amp_rst_b d_sample_b d_sel_b d_rst_b d_comp_b] wascol_sequencer

a_out [d_amp_rst d_sample d_sel d_rst d_comp d_amp_rst_b d_sample_b d_sel_b d_rst_b d_comp_b
+ d_valid d_step2 d_step1 d_step0]
+ [amp_rst_src sample_src sel_src rst_src comp_src amp_rst_b_src sample_b_src sel_b_src rst_b_src comp_b_src
+ valid step2 step1 step0] wascol_to_analog

* real source impedance into the column's drivers
rs_amp_rst amp_rst_src amp_rst 200
rs_sample sample_src sample 200
rs_sel sel_src sel 200
rs_rst rst_src rst 200
rs_comp comp_src comp 200
rs_amp_rst_b amp_rst_b_src amp_rst_b 200
rs_sample_b sample_b_src sample_b 200
rs_sel_b sel_b_src sel_b 200
rs_rst_b rst_b_src rst_b 200
rs_comp_b comp_b_src comp_b 200

* One threshold: a band between in_low and in_high gives an unknown state, and
* Icarus counts 0 to x and x to 1 as two rising clock edges.
.model wascol_to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10)
.model wascol_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wascol_seq.vvp"]
.model wascol_to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=2e-9 t_fall=2e-9)
