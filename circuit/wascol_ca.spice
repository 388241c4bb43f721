* wascol feedback capacitor Ca, 0.5 pF MIM
.subckt wascol_ca top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 w=15.28 l=15.28 $ 476 fF at tt, 0.500 pF with the extracted plate and strap capacitance
.ends wascol_ca
