* wascol direct-injection pixel
.subckt wascol_pixel bus rst_b sel sel_b vr vref vdi vtest det vdd vss

* integration
XCint vss pix vss vss sky130_fd_pr__nfet_01v8 w=10 l=6.16 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 pF at pix over 0.9 to 1.5 V, parasitics included
XMinj pix vdi det vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak inversion at 20 nA, saturated down to pix = 0.9 V
XMtest det vtest vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 um2 against flicker, weak inversion at 20 nA

* reset
XMrst pix rst_b vr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, its turn-off step bleeds back to vr in the dark; at L 0.15 it leaked into a selected pix at fs and 85 C

* select
* Three lvt pfets in series. While the row is unselected, hi is held at vr and
* mid at vref, so the pix-side device has no voltage across it in the dark and
* the bus-side device none against the bus; only the middle one leaks, from vr
* into vref.
XMselp hi sel_b pix vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small gate area, its channel charge is an offset at out
XMselm mid sel_b hi vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ L of 0.5, at 0.35 its leakage from vr overran the mid clamp at fs and 85 C
XMselb bus sel_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 kOhm at ss_cold, its drain is one of 128 on the bus
XMhold hi sel vr vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ full-Vt, off while selected; a wider one leaked from vr into vg at fs and -40 C
XMclamp mid sel_b vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds mid against the middle device's leakage at fs and 85 C
.ends
