* wascol charge amplifier: NMOS-input folded cascode
.subckt wascol_ota inp inn out ibias vdd vss

* bias from the 10 uA reference
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ weak-inversion unit, so the tail stays saturated near 80 mV
XMB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 10 uA into the top-source diode
XMB2 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 10 uA into the pfet cascode bias
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two fingers of the top sources
XMPN vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the nfet cascode bias
XMPS vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the input cascode bias

* cascode bias replicas
XMPA vcpa vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, leaves about 0.55 V across the top sources
XMPC vcp vcp vcpa vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of XMP3/XMP4 at their current
XMNC vcn vcn vcna vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XMN3/XMN4 at their current
XMNB vcna vcn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the sink nodes near 4 UT, so they track temperature
XMD2 vcas vcas vcasd vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two diodes put vcas near 1.4 V
XMD1 vcasd vcasd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* Fingered devices keep their drains on the shared inner strips, 0.29 um long
* each: ad = (nf/2)(0.29)(w/nf), pd = w + 0.29 nf, sources likewise.
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 m=9 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 90 uA nominal, 85 uA at its lower drain voltage
XM1 drain1 inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ IC near 0.3, gate-source capacitance under 40 fF
XM2 drain2 inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XM1C fold1 vcas drain1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ hides the short pair's output conductance from the fold
XM2C fold2 vcas drain2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* folded branches, about 10 uA each
XMP1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 52 uA, large area against lvt mismatch
XMP2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMP3 mirror vcp fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ short, the fold pole sets the reset phase margin
XMP4 out vcp fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMN3 mirror vcn sink1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN4 out vcn sink2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN5 sink1 mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small, for a fast mirror pole
XMN6 sink2 mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends wascol_ota
