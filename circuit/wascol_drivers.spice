* wascol switch drivers, true and complement with aligned edges
.subckt wascol_drivers amp_rst sel rst sample amp_rst_t amp_rst_b sel_t sel_b rst_t rst_b sample_t sample_b vdd vss
* The output pull-ups are lvt. With pfet_01v8 the rising edge is about 40% slower than
* the falling one at ss_cold, and the true/complement pair crosses 0.6 to 0.8 ns apart.

* amplifier reset
XMamp_rst_an amp_rst_a1 amp_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bridge
XMamp_rst_ap amp_rst_a1 amp_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bridge
XMamp_rst_bn amp_rst_a2 amp_rst_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slowed to match the pass-gate path
XMamp_rst_bp amp_rst_a2 amp_rst_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slowed to match the pass-gate path
XMamp_rst_cn amp_rst_c1 amp_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the pass gate and both latch inputs
XMamp_rst_cp amp_rst_c1 amp_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the pass gate and both latch inputs
XMamp_rst_gn amp_rst_c2 vdd amp_rst_c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, one inverter delay
XMamp_rst_gp amp_rst_c2 vss amp_rst_c1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, one inverter delay
XMamp_rst_xn amp_rst_c2 amp_rst_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMamp_rst_xp amp_rst_c2 amp_rst_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMamp_rst_yn amp_rst_a2 amp_rst_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMamp_rst_yp amp_rst_a2 amp_rst_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMamp_rst_tn amp_rst_t amp_rst_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel for 1 to 3 ns edges into 100 fF
XMamp_rst_tp amp_rst_t amp_rst_c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel for 1 to 3 ns edges into 100 fF
XMamp_rst_on amp_rst_b amp_rst_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel for 1 to 3 ns edges into 100 fF
XMamp_rst_op amp_rst_b amp_rst_a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel for 1 to 3 ns edges into 100 fF

* sample
XMsample_an sample_a1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bridge
XMsample_ap sample_a1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bridge
XMsample_bn sample_a2 sample_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slowed to match the pass-gate path
XMsample_bp sample_a2 sample_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slowed to match the pass-gate path
XMsample_cn sample_c1 sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the pass gate and both latch inputs
XMsample_cp sample_c1 sample vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the pass gate and both latch inputs
XMsample_gn sample_c2 vdd sample_c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, one inverter delay
XMsample_gp sample_c2 vss sample_c1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, one inverter delay
XMsample_xn sample_c2 sample_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMsample_xp sample_c2 sample_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMsample_yn sample_a2 sample_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMsample_yp sample_a2 sample_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMsample_tn sample_t sample_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for 1 to 3 ns edges into 50 fF
XMsample_tp sample_t sample_c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel for 1 to 3 ns edges into 50 fF
XMsample_on sample_b sample_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for 1 to 3 ns edges into 50 fF
XMsample_op sample_b sample_a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1.0 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ long channel for 1 to 3 ns edges into 50 fF

* row select
XMsel_an sel_a1 sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bridge
XMsel_ap sel_a1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bridge
XMsel_bn sel_a2 sel_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slowed to match the pass-gate path
XMsel_bp sel_a2 sel_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slowed to match the pass-gate path
XMsel_cn sel_c1 sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the pass gate and both latch inputs
XMsel_cp sel_c1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the pass gate and both latch inputs
XMsel_gn sel_c2 vdd sel_c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, one inverter delay
XMsel_gp sel_c2 vss sel_c1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, one inverter delay
XMsel_xn sel_c2 sel_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMsel_xp sel_c2 sel_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMsel_yn sel_a2 sel_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMsel_yp sel_a2 sel_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMsel_tn sel_t sel_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for 1 to 3 ns edges into the pixel select and 20 fF
XMsel_tp sel_t sel_c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.0 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel for 1 to 3 ns edges into the pixel select and 20 fF
XMsel_on sel_b sel_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1.2 ad=0.203 as=0.203 pd=2.0 ps=2.0 $ long channel for 1 to 3 ns edges into the pixel select and 20 fF
XMsel_op sel_b sel_a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1.0 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ long channel for 1 to 3 ns edges into the pixel select and 20 fF

* pixel reset
XMrst_an rst_a1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bridge
XMrst_ap rst_a1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on the bridge
XMrst_bn rst_a2 rst_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slowed to match the pass-gate path
XMrst_bp rst_a2 rst_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slowed to match the pass-gate path
XMrst_cn rst_c1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the pass gate and both latch inputs
XMrst_cp rst_c1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the pass gate and both latch inputs
XMrst_gn rst_c2 vdd rst_c1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pass gate, one inverter delay
XMrst_gp rst_c2 vss rst_c1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pass gate, one inverter delay
XMrst_xn rst_c2 rst_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMrst_xp rst_c2 rst_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMrst_yn rst_a2 rst_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMrst_yp rst_a2 rst_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak latch aligns the phases
XMrst_tn rst_t rst_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for 1 to 3 ns edges into Mrst and 20 fF
XMrst_tp rst_t rst_c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.0 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel for 1 to 3 ns edges into Mrst and 20 fF
XMrst_on rst_b rst_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for 1 to 3 ns edges into Mrst and 20 fF
XMrst_op rst_b rst_a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1.0 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ long channel for 1 to 3 ns edges into Mrst and 20 fF
.ends
