wascol read noise: .noise of the column in reset, transfer and hold, an estimate
.include ../circuit/wascol_column.spice
.include replica.inc

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
vlow low 0 0
vhigh high 0 {vdd}
vnoise_in noise_in 0 dc 0 ac 1

* Column with a sense source in series with the amplifier reset switch. Every
* other line must match wascol_column.
* While the reset is closed, the switch is the only conducting path into the
* vg network (vg, bus, Ca's and the input device's plates). Its current,
* integrated on 1 F, is the network's charge, which the reset freezes and the
* transfer moves onto Ca. Voltage at vg overstates it, because the bus wire's
* own thermal noise and the amplifier's coupling through the input device move
* charge around inside the network without changing the total.
.subckt wascol_column_sense out vg amp_out amp_rst sel rst sample vr vref vdi vtest vdd vss charge
xdrivers amp_rst sel rst sample amp_rst_t amp_rst_b sel_t sel_b rst_t rst_b sample_t sample_b
+ vdd vss wascol_drivers
xpix bus_far rst_b sel_t sel_b vr vref vdi vtest det vdd vss wascol_pixel
xbus vg bus_far vr vref vdd vss wascol_bus
xota vref vg amp_out ibias_ota vdd vss wascol_ota
xca vg amp_out wascol_ca
vswitch vg vg_switch 0
xrstsw vg_switch amp_out amp_rst_t amp_rst_b vdd vss wascol_rstsw
xsh amp_out hold sample_t sample_b vdd vss wascol_sh
xbuffer hold_buf out ibias_buf vdd vss wascol_buffer
xbias ibias_ota ibias_buf vdd vss wascol_bias
cw_vg vg vss 5f
cw_amp amp_out vss 10f
rw_hold hold hold_buf 20
cw_hold hold_buf vss 10f
cw_out out vss 20f
fcharge 0 charge vswitch 1
ccharge charge 0 1
rcharge charge 0 1 noisy=0
.ends wascol_column_sense

* reset: amplifier reset closed, pixel held at vr, select open
xreset out_reset vg_reset amp_reset high low high low vr vref vdi low vdd 0 wascol_column
cload_reset out_reset 0 5p
xsense out_sense vg_sense amp_sense high low high low vr vref vdi low vdd 0 reset_charge wascol_column_sense
cload_sense out_sense 0 5p

* transfer: select closed, S&H tracking
* Capacitive feedback leaves the DC point of vg undefined, so a 1e9 H choke
* ties amp_out to vg. It is open from well below 10 kHz up. A 1e12 Ohm resistor
* loses to the leakage at vg, which rails amp_out. amp_out sits near vref
* instead of the 0.3 V zero-signal level, which is accepted for the estimate.
xtransfer out_transfer vg_transfer amp_transfer low high low high vr vref vdi low vdd 0 wascol_column
cload_transfer out_transfer 0 5p
ldc_transfer amp_transfer vg_transfer 1e9

* capacitance at vg just after the reset opens, the rest AC-grounded
xcap out_cap vg_cap amp_cap low low high low vr vref vdi low vdd 0 wascol_column
cload_cap out_cap 0 5p
vvg_cap vg_cap 0 dc {vref} ac 1
vamp_cap amp_cap 0 {vref}
vca_top ca_top 0 dc {vref} ac 1
vca_bot ca_bot 0 {vref}
xca_ref ca_top ca_bot wascol_ca

* hold: the buffer alone on an ideal input, with its own bias block
vbuffer_in buffer_in 0 0.3
xbuffer buffer_in buffer_out buffer_bias vdd 0 wascol_buffer
xbias_hold bias_ota buffer_bias vdd 0 wascol_bias
xbias_load bias_ota bias_ota 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
cload_buffer buffer_out 0 5p

* test current: a selected pixel out of reset, its bus held at 1.2 V
* The replica's own noise would reach the test gate, so vtest is decoupled as a
* tester's bias line would be. Its corner is far below 10 Hz.
vbus_test bus_drive 0 1.2
vsense bus_drive bus_test 0
xpixel_test bus_test vdd high low vr vref vdi vtest_bias det_test vdd 0 wascol_pixel
cvtest vtest_bias 0 1u
hsense itest_density 0 vsense 1

.control
op
let itest_a = abs(i(vsense))
let amp_transfer_v = v(amp_transfer)
set itest_a = "$&itest_a"
set amp_transfer_v = "$&amp_transfer_v"

ac lin 1 100k 100k
let c_total = -imag(i(vvg_cap))/(2*pi*100k)
let ca_f = -imag(i(vca_top))/(2*pi*100k)
set c_total = "$&c_total"
set ca_f = "$&ca_f"

* test-current spectrum as A^2/Hz, from 10 Hz for fit.py
noise v(itest_density) vnoise_in dec 20 10 100Meg
setplot noise1
let si = onoise_spectrum^2
let points = length(frequency)
echo "freq_hz si_a2_per_hz" > noise_test_current.txt
let k = 0
while k < points
  let f_k = real(frequency[k])
  let si_k = si[k]
  echo "$&f_k $&si_k" >> noise_test_current.txt
  let k = k + 1
end

* Everything else is integrated from fstart = 10 kHz up. The amplifier reset
* repeats every row, so slower noise is an offset that the next reset takes back.
noise v(reset_charge) vnoise_in dec 20 10k 10G
let total = onoise_total
set reset_charge = "$&total"
noise v(vg_reset) vnoise_in dec 20 10k 10G
let total = onoise_total
set vg_reset = "$&total"
noise v(vg_sense) vnoise_in dec 20 10k 10G
let total = onoise_total
set vg_sense = "$&total"
noise v(xreset.xpix.pix) vnoise_in dec 20 10k 10G
let total = onoise_total
set pix_reset_v = "$&total"
noise v(xtransfer.hold) vnoise_in dec 20 10k 10G
let total = onoise_total
set transfer_v = "$&total"
noise v(buffer_out) vnoise_in dec 20 10k 10G
let total = onoise_total
set hold_v = "$&total"

* results
* amp_reset_vg_v is the reset's charge over C_total, so that gain_reset takes
* it to the output as Q/Ca.
setplot new
let pix_reset_v = $pix_reset_v
let amp_reset_vg_v = $reset_charge/$c_total
let gain_reset = $c_total/$ca_f
let transfer_v = $transfer_v
let hold_v = $hold_v
let ca_f = $ca_f
let itest_a = $itest_a
let tint_s = 12.5e-6
let fstart_hz = 10k
let vg_reset_v = $vg_reset
let copy_error_pct = 100*abs($vg_sense - $vg_reset)/$vg_reset
let c_total_pf = 1e12*$c_total
let amp_transfer_v = $amp_transfer_v

echo "pix_reset_v amp_reset_vg_v gain_reset transfer_v hold_v" > noise_terms.txt
echo "$&pix_reset_v $&amp_reset_vg_v $&gain_reset $&transfer_v $&hold_v" >> noise_terms.txt
echo "itest_a tint_s ca_f fstart_hz" > noise_params.txt
echo "$&itest_a $&tint_s $&ca_f $&fstart_hz" >> noise_params.txt

echo "pix_reset_v = $&pix_reset_v"
echo "amp_reset_vg_v = $&amp_reset_vg_v"
echo "gain_reset = $&gain_reset"
echo "transfer_v = $&transfer_v"
echo "hold_v = $&hold_v"
echo "vg_reset_v = $&vg_reset_v"
echo "copy_error_pct = $&copy_error_pct"
echo "c_total_pf = $&c_total_pf"
echo "ca_f = $&ca_f"
echo "itest_a = $&itest_a"
echo "amp_transfer_v = $&amp_transfer_v"
.endc
.end
