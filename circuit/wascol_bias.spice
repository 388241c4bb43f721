* wascol bias: MOS-only beta multiplier with start-up and two 10 uA outputs
.subckt wascol_bias ibias_ota ibias_buf vdd vss

* pfet mirror
XMP1 vng vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, Vov near 0.27 V for matching
XMP2 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMP1
XMP4 vg3 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMP1

* weak-inversion pair, ratio 8
XM1 vng vng vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 5 uA
XM2 vpg vng vs2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight of XM1, vs2 = UT ln 8

* The triode nfet takes the place of the resistor. Its gate follows a
* strong-inversion diode on the same current, so its conductance grows as the
* square root of the current and the loop has one crossing.
XM3 vs2 vg3 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ sets about 5 uA against vs2
XM4 vg3 vg3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ Vov near 0.25 V, same L as XM3

* start-up
XMU kick vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA pull-up, the only standing loss
XMK kick vg3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns XMU once vg3 is up
XMS vpg kick vng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vpg down into vng while kick is high

* outputs
XMO1 ibias_ota vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 10 uA
XMO2 ibias_buf vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 10 uA
.ends
