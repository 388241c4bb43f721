* wascol feedback capacitor Ca, 0.5 pF MIM
.subckt wascol_ca top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.500 pF at tt with the kit's edge growth
.ends wascol_ca
