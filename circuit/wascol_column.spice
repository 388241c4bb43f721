* wascol column: pixel of row 0, bus, charge amplifier, S&H, buffer, bias, drivers
.include wascol_pixel.spice
.include wascol_bus.spice
.include wascol_drivers.spice
.include wascol_core.spice
.include wascol_buffer.spice
.include wascol_bias.spice
.include wascol_comp.spice

* amp_rst sel rst sample comp and their complements are logic levels from the
* sequencer. vg and amp_out are brought out for the test-mode reference and for
* probing; benches leave them open.
.subckt wascol_column out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b
+ comp comp_b vr vref vdi vtest vdd vss

xdrivers amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b
+ amp_rst_t amp_rst_c sel_t sel_c rst_t rst_c sample_t sample_c comp_t comp_c vref vdd vss wascol_drivers

* row 0 sits at the far end of the bus
xpix bus_far rst_c sel_t sel_c vr vref vdi vtest det vdd vss wascol_pixel
xbus vg bus_far vr vref vdd vss wascol_bus

* vg, the amplifier's inn and the reset switch's side of vg are joined here
xcore vg vg vg amp_out hold vref ibias_ota amp_rst_t amp_rst_c sample_t sample_c vdd vss wascol_core
xcomp vg comp_t vdd wascol_comp
xbuffer hold_buf out out ibias_buf vdd vss wascol_buffer
xbias ibias_ota ibias_buf vdd vss wascol_bias

* wire estimates from the core out to the buffer
rw_hold hold hold_buf 20
cw_hold hold_buf vss 10f
cw_out out vss 20f

.ends wascol_column
