* Known MIM that the model bench steps into vg
.subckt wascol_model_step top bot
XC top bot sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends wascol_model_step
