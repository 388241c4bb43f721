* wascol output buffer: two-stage Miller follower, lvt pfet pair into a folded cascode
.subckt wascol_buffer in inn out ibias vdd vss

* bias lines from the 10 uA input
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same density and L as the sinks
XNM1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA into the pfet line
XNM2 pcg ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 5 uA for the pfet cascode gate
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ Vov near 0.15 V, so the tail copy fits under 0.85 V in
XPM3 ncg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 5 uA for the nfet cascode gate

* cascode gate levels, each about 0.2 V past what its cascode needs
XNCD ncg ncg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ puts the pair drains near 0.3 V, above the long sinks' 0.19 V
XPCD pcg pcg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ room for the long mirror's larger Vdsat, 0.53 V across it at tt

* input pair and tail
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ 20 uA, long for a flat current over the input range
XMI2 s2 in tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1.2 ad=58 as=58 pd=400.6 ps=400.6 $ weak inversion for headroom at ss_cold, 240 um2 for offset, 0.35 pF on in

* folded cascode
XNS1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 20 uA, L of 6 and gm/Id near 9, 0.28 mV each at the input
XNS2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XNS1
XNC1 pmir ncg s1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, pole at s1 far above the crossover
XNC2 o1 ncg s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XNC1
XPC1 pmir pcg a1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ L of 1 for output resistance, less systematic offset at ff_hot
XPC2 o1 pcg a2 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as XPC1
XPM1 a1 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 10 uA, gm/Id near 5 for offset, L of 3.5 at most for the mirror pole
XPM2 a2 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=3.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XPM1

* output stage and Miller capacitor
XN2 out o1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 110 uA, saturated down to out = 0.18 V
XP2 out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ ten times XPB, p2 near 60 MHz into 5 pF
XCC o1 out sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pF, crossover near 7 MHz with 61 degrees or more

* inverting input, tied to out in the column
XMI1 s1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1.2 ad=58 as=58 pd=400.6 ps=400.6 $ as XMI2
.ends
