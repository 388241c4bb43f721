* wascol select-charge compensation, one per column at vg
* Its channel forms while no row is selected and goes back into vg as a row's
* select closes, so the charge that the select draws from vg is paid back.
.subckt wascol_comp vg ctl vdd
XMcomp vg ctl vg vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=0.5 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ selects' 13.75 um2 left the zero level 14 mV high at tt; at 38 um ff_hot was overcompensated by 14 fC
.ends wascol_comp
