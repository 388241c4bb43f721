wascol read noise: .noise of the column in reset, transfer and hold, an estimate
.include ../circuit/wascol_column.spice
.include replica.inc

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
vlow low 0 0
vhigh high 0 {vdd}
vnoise_in noise_in 0 dc 0 ac 1

* Charge through the amplifier reset switch, sensed between the core's vg
* and vg_sw ports. While the reset is closed, the switch is the only
* conducting path into the vg network (vg, bus, Ca's and the input device's
* plates). Its current, integrated on 1 F, is the network's charge, which the
* reset freezes and the transfer moves onto Ca. Voltage at vg overstates it,
* because the bus wire's own thermal noise and the amplifier's coupling through
* the input device move charge around inside the network without changing the
* total. The cells are wired as in the column, with the sense source added.
xs_drivers high low low high high low low high low high
+ s_amp_rst_t s_amp_rst_b s_sel_t s_sel_b s_rst_t s_rst_b s_sample_t s_sample_b s_comp_t s_comp_b vref
+ vdd 0 wascol_drivers
xs_pix s_bus_far s_rst_b s_sel_t s_sel_b vr vref vdi low s_det vdd 0 wascol_pixel
xs_bus s_vg s_bus_far vr vref vdd 0 wascol_bus
xs_core s_vg s_vg s_vg_sw s_amp s_hold vref s_ibias_ota s_amp_rst_t s_amp_rst_b s_sample_t s_sample_b vdd 0 wascol_core
xs_comp s_vg s_comp_t vdd wascol_comp
xs_bias s_ibias_ota s_ibias_buf vdd 0 wascol_bias
xs_buf_load s_ibias_buf s_ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
vswitch s_vg s_vg_sw 0
fcharge 0 reset_charge vswitch 1
ccharge reset_charge 0 1
rcharge reset_charge 0 1 noisy=0

* reset: amplifier reset closed, pixel held at vr, select open
xreset out_reset vg_reset amp_reset high low low high high low low high low high vr vref vdi low vdd 0 wascol_column
cload_reset out_reset 0 5p

* transfer: select closed, S&H tracking
* Capacitive feedback leaves the DC point of vg undefined, so a choke ties
* amp_out to vg. At 1e13 H it is 630 TOhm at 10 Hz, far above Ca's 32 GOhm,
* so the loop is open over the whole band. A 1e12 Ohm resistor loses to the
* leakage at vg, which rails amp_out. amp_out sits near vref instead of the
* 0.3 V zero-signal level, which is accepted for the estimate.
xtransfer out_transfer vg_transfer amp_transfer low high high low low high high low high low vr vref vdi low vdd 0 wascol_column
cload_transfer out_transfer 0 5p
ldc_transfer amp_transfer vg_transfer 1e13

* capacitance at vg just after the reset opens, the rest AC-grounded, and the
* feedback capacitance between vg and amp_out of the same core (Ca with its
* plate and strap capacitance), as the test mode takes it
xcap out_cap vg_cap amp_cap low high low high high low low high low high vr vref vdi low vdd 0 wascol_column
cload_cap out_cap 0 5p
vvg_cap vg_cap 0 dc {vref} ac 1
vamp_cap amp_cap 0 dc {vref} ac 0

* hold: the buffer alone on an ideal input, with its own bias block
vbuffer_in buffer_in 0 0.3
xbuffer buffer_in buffer_out buffer_out buffer_bias vdd 0 wascol_buffer
xbias_hold bias_ota buffer_bias vdd 0 wascol_bias
xbias_load bias_ota bias_ota 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
cload_buffer buffer_out 0 5p

* test current: a selected pixel out of reset, its bus held at 1.2 V, its gate
* on the decoupled replica line, whose corner is far below 10 Hz
vbus_test bus_drive 0 1.2
vsense bus_drive bus_test 0
xpixel_test bus_test vdd high low vr vref vdi vtest_bias det_test vdd 0 wascol_pixel
hsense itest_density 0 vsense 1

.control
op
let itest_a = abs(i(vsense))
let amp_transfer_v = v(amp_transfer)
set itest_a = "$&itest_a"
set amp_transfer_v = "$&amp_transfer_v"

ac lin 1 100k 100k
let c_total = -imag(i(vvg_cap))/(2*pi*100k)
set c_total = "$&c_total"
alter vvg_cap acmag = 0
alter vamp_cap acmag = 1
ac lin 1 100k 100k
let ca_f = imag(i(vvg_cap))/(2*pi*100k)
set ca_f = "$&ca_f"
alter vamp_cap acmag = 0
alter vvg_cap acmag = 1

* test-current spectrum as A^2/Hz, from 10 Hz for fit.py
noise v(itest_density) vnoise_in dec 20 10 100Meg
* The spectrum is the plot before the integrated one; its number follows the
* analyses run before it.
setplot previous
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

* Everything else is integrated from two starting frequencies. The row reset
* takes slow noise back only from the part of the amplifier's noise that the
* transfer gain Ctot/Ca carries, because that part is frozen on the network and
* cancels against the next reset. The amplifier's unity-gain part, the
* transfer and the buffer are sampled once, so their slow noise stays. The
* 10 kHz figure leaves all of it out and the 10 Hz one keeps all of it; the row
* takes the larger.
echo "fstart_hz pix_reset_v amp_reset_vg_v gain_reset transfer_v hold_v" > noise_terms.txt
foreach fstart 10 10000
  noise v(reset_charge) vnoise_in dec 20 $fstart 10G
  let total = onoise_total
  set reset_charge = "$&total"
  noise v(vg_reset) vnoise_in dec 20 $fstart 10G
  let total = onoise_total
  set vg_reset = "$&total"
  noise v(xreset.xpix.pix) vnoise_in dec 20 $fstart 10G
  let total = onoise_total
  set pix_reset_v = "$&total"
  noise v(xtransfer.hold) vnoise_in dec 20 $fstart 10G
  let total = onoise_total
  set transfer_v = "$&total"
  noise v(buffer_out) vnoise_in dec 20 $fstart 10G
  let total = onoise_total
  set hold_v = "$&total"

* amp_reset_vg_v is the reset's charge over C_total, so that gain_reset takes
* it to the output as Q/Ca.
  setplot new
  let amp_reset_vg_v = $reset_charge/$c_total
  let gain_reset = $c_total/$ca_f
  echo "$fstart $pix_reset_v $&amp_reset_vg_v $&gain_reset $transfer_v $hold_v" >> noise_terms.txt
  echo "vg_reset_v_$fstart = $vg_reset"
end

setplot new
let ca_f = $ca_f
let itest_a = $itest_a
let tint_s = 12.5e-6
let c_total_pf = 1e12*$c_total
let amp_transfer_v = $amp_transfer_v
echo "itest_a tint_s ca_f" > noise_params.txt
echo "$&itest_a $&tint_s $&ca_f" >> noise_params.txt

echo "c_total_pf = $&c_total_pf"
echo "ca_f = $&ca_f"
echo "itest_a = $&itest_a"
echo "amp_transfer_v = $&amp_transfer_v"
.endc
.end
