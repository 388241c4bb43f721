* wascol core: charge amplifier, Ca, reset switch and sample-and-hold, drawn as one cell
.include wascol_ota.spice
.include wascol_ca.spice
.include wascol_rstsw.spice
.include wascol_sh.spice

* vg is Ca's top plate, inn the amplifier's gate and vg_sw the reset switch's
* side of vg. They are three ports so that the loop bench can break the loop
* at inn and the noise bench can sense the switch's current; the column joins them.
.subckt wascol_core vg inn vg_sw amp_out hold vref ibias amp_rst amp_rst_b sample sample_b vdd vss
xota vref inn amp_out ibias vdd vss wascol_ota
xca vg amp_out wascol_ca
xrstsw vg_sw amp_out amp_rst amp_rst_b vdd vss wascol_rstsw
xsh amp_out hold sample sample_b vref vdd vss wascol_sh
.ends wascol_core
