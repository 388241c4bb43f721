* wascol charge amplifier: NMOS-input folded cascode
.subckt wascol_ota inp inn out ibias vdd vss

* bias from the 10 uA reference
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ weak-inversion unit, so the tail stays saturated near 80 mV
XMB1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 10 uA into the top-source diode
XMB2 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 10 uA into the pfet cascode bias
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.72 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ shorter than the top sources, which then carry 45 uA and leave the folded branches 6.5
XMPN vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.72 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the nfet cascode bias
XMPS vcas vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1.72 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA into the input cascode bias

* cascode bias replicas
XMPA vcpa vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, leaves about 0.55 V across the top sources
XMPC vcp vcp vcpa vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ copy of XMP3/XMP4 at their current
XMNC vcn vcn vcna vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of XMN3/XMN4 at their current
XMNB vcna vcn vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sets the sink nodes near 4 UT, so they track temperature
XMD2 vcas vcas vcasd vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two diodes put vcas near 1.4 V
XMD1 vcasd vcasd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pair
* Fingered devices keep their drains on the shared inner strips, 0.29 um long
* each: ad = (nf/2)(0.29)(w/nf), pd = w + 0.29 nf, sources likewise.
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 m=8 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 80 uA nominal, 76 uA in place: gm just over 750 uS at ss_hot, for a slower reset loop
XM1 drain1 inp tail vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=16 ad=15.08 as=16.965 pd=108.64 ps=122.22 $ largest area that keeps inn under 40 fF at ss, -40 C
XM2 drain2 inn tail vss sky130_fd_pr__nfet_01v8 w=104 l=0.15 nf=16 ad=15.08 as=16.965 pd=108.64 ps=122.22
XM1C fold1 vcas drain1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ hides the short pair's output conductance from the fold, small drain on it
XM2C fold2 vcas drain2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* folded branches, about 6.5 uA each at tt
XMP1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 45 uA, large area against lvt mismatch
XMP2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMP3 mirror vcp fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ shortest lvt, the fold pole sets the reset phase margin
XMP4 out vcp fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMN3 mirror vcn sink1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN4 out vcn sink2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN5 sink1 mirror vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ half the gate area of 10/0.5, for a fast mirror pole
XMN6 sink2 mirror vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
.ends wascol_ota
