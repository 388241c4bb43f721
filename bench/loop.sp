wascol loop gain: charge amplifier in reset and in transfer, output buffer
.include ../circuit/wascol_core.spice
.include ../circuit/wascol_buffer.spice
.include ../circuit/wascol_bias.spice
.include ../circuit/wascol_pixel.spice
.include ../circuit/wascol_bus.spice

* Each loop is broken at the amplifier's inn, a port of the core, by a choke
* for the DC point and a 1 F injection for the AC drive.

* reset: switch closed, select open, so only the bus loads vg
vr_sup r_vdd 0 {vdd}
vr_ref r_inp 0 {vref}
ir_bias r_vdd r_ibias 10u
xr_core r_vg r_inn r_vg r_out r_hold r_inp r_ibias r_vdd 0 0 r_vdd r_vdd 0 wascol_core
cr_bus r_vg 0 1.5p
lr_break r_vg r_inn 1e9
cr_inject r_inn r_drive 1
vr_drive r_drive 0 dc 0 ac 1

* transfer: switch open, Cint and the bus on vg, S&H tracking
* vg has no DC path, so a servo holds out at the zero-signal level
vt_sup t_vdd 0 {vdd}
vt_ref t_inp 0 {vref}
it_bias t_vdd t_ibias 10u
xt_core t_vg t_inn t_vg t_out t_hold t_inp t_ibias 0 t_vdd t_vdd 0 t_vdd 0 wascol_core
ct_bus t_vg 0 1.5p
ct_int t_vg 0 0.5p
rt_vg t_vg t_inp 1e12
vt_set t_set 0 0.3
et_servo t_servo 0 value = {v(t_inp) + v(t_out) - v(t_set)}
lt_break t_servo t_inn 1e9
ct_inject t_inn t_drive 1
vt_drive t_drive 0 dc 0 ac 1

* The same two loops with the bias cell, the bus with its 127 pixels and the
* selected pixel of row 0 in place of the current source and lumped capacitors.
* reset, real loads
vq_sup q_vdd 0 {vdd}
vq_ref q_inp 0 {vref}
vq_vr q_vr 0 {vr}
vq_vdi q_vdi 0 {vdi}
xq_bias q_ibias q_ibias_buf q_vdd 0 wascol_bias
xq_buf_load q_ibias_buf q_ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xq_core q_vg q_inn q_vg q_out q_hold q_inp q_ibias q_vdd 0 0 q_vdd q_vdd 0 wascol_core
xq_bus q_vg q_far q_vr q_inp q_vdd 0 wascol_bus
xq_pix q_far 0 0 q_vdd q_vr q_inp q_vdi 0 q_det q_vdd 0 wascol_pixel
lq_break q_vg q_inn 1e9
cq_inject q_inn q_drive 1
vq_drive q_drive 0 dc 0 ac 1

* transfer, real loads: row 0 selected, its pixel out of reset
vu_sup u_vdd 0 {vdd}
vu_ref u_inp 0 {vref}
vu_vr u_vr 0 {vr}
vu_vdi u_vdi 0 {vdi}
xu_bias u_ibias u_ibias_buf u_vdd 0 wascol_bias
xu_buf_load u_ibias_buf u_ibias_buf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xu_core u_vg u_inn u_vg u_out u_hold u_inp u_ibias 0 u_vdd u_vdd 0 u_vdd 0 wascol_core
xu_bus u_vg u_far u_vr u_inp u_vdd 0 wascol_bus
xu_pix u_far u_vdd u_vdd 0 u_vr u_inp u_vdi 0 u_det u_vdd 0 wascol_pixel
ru_vg u_vg u_inp 1e12
vu_set u_set 0 0.3
eu_servo u_servo 0 value = {v(u_inp) + v(u_out) - v(u_set)}
lu_break u_servo u_inn 1e9
cu_inject u_inn u_drive 1
vu_drive u_drive 0 dc 0 ac 1

* output buffer, 5 pF load
vsup vdd 0 {vdd}
vin src 0 0.3

* Loop broken at the inverting gate of two buffers, one with series voltage
* injection and one with shunt current injection (Middlebrook), in one run.
iba vdd iba 10u
xa ina inna outa iba vdd 0 wascol_buffer
ra src ina 2k
cha ina 0 1p
cla outa 0 5p
vinja inna outa dc 0 ac 1

ibb vdd ibb 10u
xb inb innb outb ibb vdd 0 wascol_buffer
rb src inb 2k
chb inb 0 1p
clb outb 0 5p
vinjb innb outb dc 0 ac 0
iinjb 0 outb dc 0 ac 1

.control
* Buffer first: its running worst cases live in the plot that is current
* before the first analysis.
* output buffer at 7, 14 and 10 uA of bias, input at 0.3 and 0.8 V
save v(outa) v(inna) i(vinjb) v(r_vg) v(r_inn) v(t_vg) v(t_inn) v(q_vg) v(q_inn) v(u_vg) v(u_inn)
let pm_worst = 180
let ugf_worst = 0
let missed = 0
foreach ib 7u 14u 10u
  alter iba dc = $ib
  alter ibb dc = $ib
  foreach level 0.3 0.8
    alter vin dc = $level
    ac dec 40 1 1g

    * A failed meas keeps the last value, so each one starts from a mark
    let ugf = -1
    let phase_ugf = 1
    let gain_low = -1

    * Tv from the voltage run, Ti as the current into the driving side over
    * the current into the gate, combined as (Tv Ti - 1) / (Tv + Ti + 2)
    let tv = -v(outa) / v(inna)
    let ti = (1 + i(vinjb)) / (-i(vinjb))
    let tloop = (tv * ti - 1) / (tv + ti + 2)
    let gain = mag(tloop)
    let phase = 180 / pi * cph(tloop)
    meas ac ugf when gain=1 fall=1
    meas ac phase_ugf find phase at=ugf
    meas ac gain_low find gain at=10
    if ugf < 0 | phase_ugf > 0 | gain_low < 0
      let missed = missed + 1
    end
    let pm = 180 + phase_ugf
    let ugf_mhz = ugf / 1e6
    let a0_db = 20 * log10(gain_low)
    echo "bias $ib input $level: pm $&pm deg, ugf $&ugf_mhz MHz, gain $&a0_db dB at 10 Hz"
    if pm < pm_worst
      let pm_worst = pm
      let ugf_worst = ugf_mhz
    end
  end
end
if missed > 0
  echo "loop: the buffer's crossing was not measured in $&missed runs"
else
  echo "pm_buffer_deg = $&pm_worst"
  echo "ugf_buffer_mhz = $&ugf_worst"
  echo "pm_10u_deg = $&pm"
  echo "ugf_10u_mhz = $&ugf_mhz"
end

* charge amplifier
ac dec 100 1k 2G
let reset_gain = -v(r_vg)/v(r_inn)
let transfer_gain = -v(t_vg)/v(t_inn)
let reset_db = db(reset_gain)
let transfer_db = db(transfer_gain)
let reset_ph = 180/pi*cph(reset_gain)
let transfer_ph = 180/pi*cph(transfer_gain)
let ugf_reset = -1
let ugf_transfer = -1
let ph_reset = 1
let ph_transfer = 1
meas ac ugf_reset when reset_db=0
meas ac ugf_transfer when transfer_db=0
meas ac ph_reset find reset_ph when reset_db=0
meas ac ph_transfer find transfer_ph when transfer_db=0
meas ac dc_reset_db find reset_db at=1k
meas ac dc_transfer_db find transfer_db at=1k
let pm_reset_deg = 180 + ph_reset
let pm_transfer_deg = 180 + ph_transfer
let ugf_reset_mhz = ugf_reset/1e6
let ugf_transfer_mhz = ugf_transfer/1e6
if ugf_reset < 0 | ph_reset > 0
  echo "loop: the reset loop's crossing was not measured"
else
  echo "pm_reset_deg = $&pm_reset_deg"
  echo "ugf_reset_mhz = $&ugf_reset_mhz"
end
if ugf_transfer < 0 | ph_transfer > 0
  echo "loop: the transfer loop's crossing was not measured"
else
  echo "pm_transfer_deg = $&pm_transfer_deg"
  echo "ugf_transfer_mhz = $&ugf_transfer_mhz"
end

* the same loops with the bias cell, bus and pixel
let reset_real = -v(q_vg)/v(q_inn)
let transfer_real = -v(u_vg)/v(u_inn)
let reset_real_db = db(reset_real)
let transfer_real_db = db(transfer_real)
let reset_real_ph = 180/pi*cph(reset_real)
let transfer_real_ph = 180/pi*cph(transfer_real)
meas ac ugf_reset_real when reset_real_db=0
meas ac ugf_transfer_real when transfer_real_db=0
meas ac ph_reset_real find reset_real_ph when reset_real_db=0
meas ac ph_transfer_real find transfer_real_ph when transfer_real_db=0
let pm_reset_real_deg = 180 + ph_reset_real
let pm_transfer_real_deg = 180 + ph_transfer_real
echo "pm_reset_real_deg = $&pm_reset_real_deg"
echo "pm_transfer_real_deg = $&pm_transfer_real_deg"
.endc
.end
