* wascol switch drivers, true and complement from mirror-image paths
* Each output is two equal inverters behind its own registered sequencer line,
* so on either edge each path meets one nfet and one pfet transition, as the
* other path does. The first inverter carries a dummy load that makes it a copy
* of the second. The switch gates are nfets on one phase and pfets on the other,
* both with their channels near vref, so each output also carries dummy gates
* that mirror the other phase's load about mid-supply.

.subckt wascol_drivers amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b
+ amp_rst_t amp_rst_c sel_t sel_c rst_t rst_c sample_t sample_c comp_t comp_c vref vdd vss

* one channel, true and complement, sizes as parameters
.subckt wascol_driver in in_b out out_c vref vdd vss
+ w_n=0.6 l_n=0.5 w_p=1.2 l_p=0.5 sn=0.42 sp=0.42 tn=0.42 tp=0.42 cn=0.42 cp=0.42

* true path
XMn1 mid in vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n} ad={0.29*w_n} as={0.29*w_n} pd={2*w_n+0.58} ps={2*w_n+0.58} $ copy of the output stage
XMp1 mid in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_p} l={l_p} ad={0.29*w_p} as={0.29*w_p} pd={2*w_p+0.58} ps={2*w_p+0.58} $ copy of the output stage
XMn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n} ad={0.29*w_n} as={0.29*w_n} pd={2*w_n+0.58} ps={2*w_n+0.58} $ output stage, sized to its load
XMp2 out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_p} l={l_p} ad={0.29*w_p} as={0.29*w_p} pd={2*w_p+0.58} ps={2*w_p+0.58} $ output stage, sized to its load

* complement path, the same stages
XMn1_c mid_c in_b vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n} ad={0.29*w_n} as={0.29*w_n} pd={2*w_n+0.58} ps={2*w_n+0.58} $ copy of the output stage
XMp1_c mid_c in_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_p} l={l_p} ad={0.29*w_p} as={0.29*w_p} pd={2*w_p+0.58} ps={2*w_p+0.58} $ copy of the output stage
XMn2_c out_c mid_c vss vss sky130_fd_pr__nfet_01v8 w={w_n} l={l_n} ad={0.29*w_n} as={0.29*w_n} pd={2*w_n+0.58} ps={2*w_n+0.58} $ output stage, sized to its load
XMp2_c out_c mid_c vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_p} l={l_p} ad={0.29*w_p} as={0.29*w_p} pd={2*w_p+0.58} ps={2*w_p+0.58} $ output stage, sized to its load

* dummy gates with their channels on vref
XDn1 vref mid vref vss sky130_fd_pr__nfet_01v8 w={sn} l=0.5 $ first stage's load, a copy of the output's
XDp1 vref mid vref vdd sky130_fd_pr__pfet_01v8_lvt w={sp} l=0.5 $ first stage's load, a copy of the output's
XDn1_c vref mid_c vref vss sky130_fd_pr__nfet_01v8 w={sn} l=0.5 $ first stage's load, a copy of the output's
XDp1_c vref mid_c vref vdd sky130_fd_pr__pfet_01v8_lvt w={sp} l=0.5 $ first stage's load, a copy of the output's
XDnt vref out vref vss sky130_fd_pr__nfet_01v8 w={tn} l=0.5 $ mirrors the complement's pfet gates
XDpt vref out vref vdd sky130_fd_pr__pfet_01v8_lvt w={tp} l=0.5 $ mirrors the complement's nfet gates
XDnc vref out_c vref vss sky130_fd_pr__nfet_01v8 w={cn} l=0.5 $ mirrors the true output's pfet gates
XDpc vref out_c vref vdd sky130_fd_pr__pfet_01v8_lvt w={cp} l=0.5 $ mirrors the true output's nfet gates
.ends wascol_driver

* amplifier reset switch: nfet 7/0.15 on the true phase, lvt pfet 10/0.35 on the complement
xamp_rst amp_rst amp_rst_b amp_rst_t amp_rst_c vref vdd vss wascol_driver
+ w_n=0.6 l_n=1.2 w_p=1.2 l_p=1.2 sn=3 sp=3 tn=3.5

* S&H: nfets and the pfet dummies on the true phase, lvt pfets on the complement
xsample sample sample_b sample_t sample_c vref vdd vss wascol_driver
+ w_n=1.0 l_n=0.5 w_p=2.4 l_p=0.5 sn=16 sp=16 tn=21 cn=4.7 cp=6

* row select: sel_t holds hi, sel_c drives the three select devices and the clamp
xsel sel sel_b sel_t sel_c vref vdd vss wascol_driver
+ w_n=1.4 l_n=0.6 w_p=3.2 l_p=0.5 sn=26 sp=26 tn=32 cp=14

* pixel reset
xrst rst rst_b rst_t rst_c vref vdd vss wascol_driver
+ w_n=0.42 l_n=1.6 w_p=0.6 l_p=1.0 sn=2 sp=2 tn=1.1

* select-charge compensation, the select's own stages so that its gate moves with sel_c
xcomp comp comp_b comp_t comp_c vref vdd vss wascol_driver
+ w_n=1.4 l_n=0.6 w_p=3.2 l_p=0.5 sn=26 sp=26
.ends wascol_drivers
