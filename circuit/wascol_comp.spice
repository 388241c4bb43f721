* wascol select-charge compensation, one per column at vg
* Its channel forms while no row is selected and goes back into vg as a row's
* select closes, so the charge that the select draws from vg is paid back.
.subckt wascol_comp vg ctl vdd
XMcomp vg ctl vg vdd sky130_fd_pr__pfet_01v8_lvt w=38 l=0.5 ad=11.02 as=11.02 pd=76.58 ps=76.58 $ selects' 13.75 um2 gave a 314 mV zero level; trimmed for 300 mV at tt
.ends wascol_comp
