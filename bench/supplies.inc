* Supply, Vr and vdi for the column benches, each through its source impedance
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vvr vr_src 0 {vr}
rvr vr_src vr 50
vvdi vdi_src 0 {vdi}
rvdi vdi_src vdi 50
