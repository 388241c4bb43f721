wascol offsets: charge amplifier in reset and buffer in unity gain
.include ../circuit/wascol_core.spice
.include ../circuit/wascol_buffer.spice
.include ../circuit/wascol_bias.spice

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50

xbias ibias_ota ibias_buf vdd 0 wascol_bias

* amplifier reset closed and the S&H tracking, as in the reset phase of a row
vamp_rst amp_rst_src 0 {vdd}
vamp_rst_b amp_rst_b_src 0 0
vsample sample_src 0 {vdd}
vsample_b sample_b_src 0 0
rs_amp_rst amp_rst_src amp_rst 200
rs_amp_rst_b amp_rst_b_src amp_rst_b 200
rs_sample sample_src sample 200
rs_sample_b sample_b_src sample_b 200

* vg, the amplifier's gate and the switch's side joined as in the column
xcore vg vg vg amp_out hold vref ibias_ota amp_rst amp_rst_b sample sample_b vdd 0 wascol_core
cbus vg 0 1.5p

* buffer at mid-range, fed as from the hold capacitor through the S&H
vin in_src 0 0.55
rin in_src in 2k
chold in 0 1p
xbuffer in out out ibias_buf vdd 0 wascol_buffer
cload out 0 5p

.control
op
let ota_offset_mv = 1e3*(v(amp_out) - v(vref))
let buffer_offset_mv = 1e3*(v(out) - v(in))
let ota_out_v = v(amp_out)
let buffer_in_v = v(in)
echo "ota_offset_mv = $&ota_offset_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "ota_out_v = $&ota_out_v"
echo "buffer_in_v = $&buffer_in_v"
.endc
.end
