wascol read noise: .noise of the column in reset, transfer and hold, an estimate
.include ../circuit/wascol_column.spice
.include replica.inc

vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vvr vr_src 0 {vr}
rvr vr_src vr 50
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvdi vdi_src 0 {vdi}
rvdi vdi_src vdi 50
vlow low 0 0
vhigh high 0 {vdd}
vnoise_in noise_in 0 dc 0 ac 1

* reset: amplifier reset closed, pixel held at vr, select open
xreset out_reset vg_reset amp_reset high low high low vr vref vdi low vdd 0 wascol_column
cload_reset out_reset 0 5p

* The charge that the reset leaves on vg and on Ca, referred to the output.
* This is the noise of a ratio-weighted vg less amp_out, as a check on the
* vg-only term. The weight is set from the AC run below.
ecombine_vg combined combined_b vg_reset 0 1
ecombine_amp combined_b 0 amp_reset 0 -1

* transfer: select closed, S&H tracking
* Capacitive feedback leaves the DC point of vg undefined, so a 1e9 H choke
* ties amp_out to vg. It is open from well below 10 kHz up. A 1e12 Ohm resistor
* loses to the leakage at vg there, which railed amp_out. amp_out sits near vref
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
let vtest_v = v(vtest_bias)
let amp_transfer_v = v(amp_transfer)
let vg_transfer_v = v(vg_transfer)

ac lin 1 100k 100k
let omega = 2*pi*100k
let c_total = -imag(i(vvg_cap))/omega
let ca_f = -imag(i(vca_top))/omega
let gain_reset = c_total/ca_f
alter ecombine_vg gain = $&gain_reset

* Noise below fstart = 10 kHz is left out: the amplifier reset repeats every
* row, so slower noise is an offset that the next reset takes back.
noise v(vg_reset) vnoise_in dec 20 10k 10G
noise v(xreset.xpix.pix) vnoise_in dec 20 10k 10G
noise v(xtransfer.hold) vnoise_in dec 20 10k 10G
noise v(buffer_out) vnoise_in dec 20 10k 10G
noise v(itest_density) vnoise_in dec 20 10 100Meg
noise v(combined) vnoise_in dec 20 10k 10G

setplot new
set results_plot = $curplot
let amp_reset_vg_v = noise2.onoise_total
let pix_reset_v = noise4.onoise_total
let transfer_v = noise6.onoise_total
let hold_v = noise8.onoise_total
let amp_reset_direct_v = noise12.onoise_total
let gain_reset = ac1.gain_reset
let ca_f = ac1.ca_f
let c_total_pf = 1e12*ac1.c_total
let itest_a = op1.itest_a
let vtest_v = op1.vtest_v
let amp_transfer_v = op1.amp_transfer_v
let vg_transfer_v = op1.vg_transfer_v
let tint_s = 12.5e-6
let fstart_hz = 10k

echo "pix_reset_v amp_reset_vg_v gain_reset transfer_v hold_v" > noise_terms.txt
echo "$&pix_reset_v $&amp_reset_vg_v $&gain_reset $&transfer_v $&hold_v" >> noise_terms.txt
echo "itest_a tint_s ca_f fstart_hz" > noise_params.txt
echo "$&itest_a $&tint_s $&ca_f $&fstart_hz" >> noise_params.txt

* test-current spectrum as A^2/Hz
setplot noise9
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

setplot $results_plot
echo "pix_reset_v = $&pix_reset_v"
echo "amp_reset_vg_v = $&amp_reset_vg_v"
echo "gain_reset = $&gain_reset"
echo "transfer_v = $&transfer_v"
echo "hold_v = $&hold_v"
echo "amp_reset_direct_v = $&amp_reset_direct_v"
echo "c_total_pf = $&c_total_pf"
echo "ca_f = $&ca_f"
echo "itest_a = $&itest_a"
echo "vtest_v = $&vtest_v"
echo "amp_transfer_v = $&amp_transfer_v"
echo "vg_transfer_v = $&vg_transfer_v"
.endc
.end
