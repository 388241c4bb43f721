* wascol column bus: 127 unselected pixels and the wire
.subckt wascol_bus bus_near bus_far vr vref vdd vss
xsection1 bus_near wire1 vr vref vdd vss wascol_bus_section
xsection2 wire1 wire2 vr vref vdd vss wascol_bus_section
xsection3 wire2 wire3 vr vref vdd vss wascol_bus_section
xsection4 wire3 wire4 vr vref vdd vss wascol_bus_section
xsection5 wire4 wire5 vr vref vdd vss wascol_bus_section
xsection6 wire5 wire6 vr vref vdd vss wascol_bus_section
xsection7 wire6 wire7 vr vref vdd vss wascol_bus_section
* 15 here, because the column's own pixel (row 0) joins the far end
xsection8 wire7 bus_far vr vref vdd vss wascol_bus_section pixels=15
.ends

* One eighth of the bus. Each unselected pixel holds its select's hi node at
* vr, so the middle device's leakage runs from vr into mid. The wire
* capacitance is trimmed for 1.5 pF in all at 0.9 V and tt.
.subckt wascol_bus_section near far vr vref vdd vss pixels=16
Rwire near far 125 $ 1 kOhm end to end
Cwire far vss 154f
XMselb far vdd mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels} $ bus-side select as in the pixel, off
XMselm mid vdd vr vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58 m={pixels} $ middle select as in the pixel, off
XMclamp mid vdd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pixels} $ mid clamp as in the pixel, on
.ends
