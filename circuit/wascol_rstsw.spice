* wascol amplifier reset switch
.subckt wascol_rstsw a b ctl ctl_b vdd vss
XMP a ctl_b b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 kOhm at 0.9 V, ss_cold
XMN a ctl b vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ sized so its charge cancels the pfet's at opening
.ends wascol_rstsw
