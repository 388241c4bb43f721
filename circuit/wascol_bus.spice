* wascol column bus: 127 unselected pixels and the wire
.subckt wascol_bus bus_near bus_far vr vref vdd vss
* Each unselected pixel holds its select's hi node at vr, so the middle
* device's leakage runs from vr into mid. The wire capacitance is trimmed for 1.5 pF in all at 0.9 V and tt.

* section 1, 16 pixels
Rwire1 bus_near wire1 125 $ 1 kOhm end to end
Cwire1 wire1 vss 154f
XMselb1 wire1 vdd mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ bus-side select as in the pixel, off
XMselm1 mid1 vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=16 $ middle select as in the pixel, off, hi held at vr
XMclamp1 mid1 vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ mid clamp as in the pixel, on

* section 2, 16 pixels
Rwire2 wire1 wire2 125 $ 1 kOhm end to end
Cwire2 wire2 vss 154f
XMselb2 wire2 vdd mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ bus-side select as in the pixel, off
XMselm2 mid2 vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=16 $ middle select as in the pixel, off, hi held at vr
XMclamp2 mid2 vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ mid clamp as in the pixel, on

* section 3, 16 pixels
Rwire3 wire2 wire3 125 $ 1 kOhm end to end
Cwire3 wire3 vss 154f
XMselb3 wire3 vdd mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ bus-side select as in the pixel, off
XMselm3 mid3 vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=16 $ middle select as in the pixel, off, hi held at vr
XMclamp3 mid3 vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ mid clamp as in the pixel, on

* section 4, 16 pixels
Rwire4 wire3 wire4 125 $ 1 kOhm end to end
Cwire4 wire4 vss 154f
XMselb4 wire4 vdd mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ bus-side select as in the pixel, off
XMselm4 mid4 vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=16 $ middle select as in the pixel, off, hi held at vr
XMclamp4 mid4 vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ mid clamp as in the pixel, on

* section 5, 16 pixels
Rwire5 wire4 wire5 125 $ 1 kOhm end to end
Cwire5 wire5 vss 154f
XMselb5 wire5 vdd mid5 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ bus-side select as in the pixel, off
XMselm5 mid5 vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=16 $ middle select as in the pixel, off, hi held at vr
XMclamp5 mid5 vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ mid clamp as in the pixel, on

* section 6, 16 pixels
Rwire6 wire5 wire6 125 $ 1 kOhm end to end
Cwire6 wire6 vss 154f
XMselb6 wire6 vdd mid6 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ bus-side select as in the pixel, off
XMselm6 mid6 vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=16 $ middle select as in the pixel, off, hi held at vr
XMclamp6 mid6 vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ mid clamp as in the pixel, on

* section 7, 16 pixels
Rwire7 wire6 wire7 125 $ 1 kOhm end to end
Cwire7 wire7 vss 154f
XMselb7 wire7 vdd mid7 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 $ bus-side select as in the pixel, off
XMselm7 mid7 vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=16 $ middle select as in the pixel, off, hi held at vr
XMclamp7 mid7 vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ mid clamp as in the pixel, on

* section 8, 15 pixels
Rwire8 wire7 bus_far 125 $ 1 kOhm end to end
Cwire8 bus_far vss 154f
XMselb8 bus_far vdd mid8 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=15 $ bus-side select as in the pixel, off
XMselm8 mid8 vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=15 $ middle select as in the pixel, off, hi held at vr
XMclamp8 mid8 vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 $ mid clamp as in the pixel, on
.ends
