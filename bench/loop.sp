wascol loop gain: charge amplifier in reset and in transfer, output buffer
.include ../circuit/wascol_ota.spice
.include ../circuit/wascol_ca.spice
.include ../circuit/wascol_rstsw.spice
.include ../circuit/wascol_sh.spice
.include ../circuit/wascol_buffer.spice

* reset: switch closed, select open, so only the bus loads vg
vr_sup r_vdd 0 {vdd}
vr_ref r_inp 0 {vref}
ir_bias r_vdd r_ibias 10u
xr_ota r_inp r_inn r_out r_ibias r_vdd 0 wascol_ota
xr_ca r_vg r_out wascol_ca
xr_sw r_vg r_out r_vdd 0 r_vdd 0 wascol_rstsw
xr_sh r_out r_hold 0 r_vdd r_vdd 0 wascol_sh
cr_bus r_vg 0 1.5p
lr_break r_vg r_inn 1e9
cr_inject r_inn r_drive 1
vr_drive r_drive 0 dc 0 ac 1

* transfer: switch open, Cint and the bus on vg, S&H tracking
* vg has no DC path, so a servo holds out at the zero-signal level
vt_sup t_vdd 0 {vdd}
vt_ref t_inp 0 {vref}
it_bias t_vdd t_ibias 10u
xt_ota t_inp t_inn t_out t_ibias t_vdd 0 wascol_ota
xt_ca t_vg t_out wascol_ca
xt_sw t_vg t_out 0 t_vdd t_vdd 0 wascol_rstsw
xt_sh t_out t_hold t_vdd 0 t_vdd 0 wascol_sh
ct_bus t_vg 0 1.5p
ct_int t_vg 0 0.5p
rt_vg t_vg t_inp 1e12
vt_set t_set 0 0.3
et_servo t_servo 0 value = {v(t_inp) + v(t_out) - v(t_set)}
lt_break t_servo t_inn 1e9
ct_inject t_inn t_drive 1
vt_drive t_drive 0 dc 0 ac 1


* output buffer, 5 pF load

* wascol_buffer ties its inverting gate to out inside the block. This copy
* brings that gate out as inn and must match the cell line for line otherwise.
* copy_mismatch compares the two, closed loop, over frequency.
.subckt wascol_buffer_open in inn out ibias vdd vss
XNB ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM2 pcg ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPM3 ncg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
XNCD ncg ncg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPCD pcg pcg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 ad=16.24 as=16.24 pd=112.58 ps=112.58
XMI2 s2 in tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XNS1 s1 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNS2 s2 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNC1 pmir ncg s1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC2 o1 ncg s2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC1 pmir pcg a1 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPC2 o1 pcg a2 vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPM1 a1 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPM2 a2 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
XN2 out o1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP2 out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
XCC o1 out sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XMI1 s1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
.ends

vsup vdd 0 {vdd}
vin src 0 0.3

* Loop broken at the inverting gate of two copies, one with series voltage
* injection and one with shunt current injection (Middlebrook), in one run.
iba vdd iba 10u
xa ina inna outa iba vdd 0 wascol_buffer_open
ra src ina 2k
cha ina 0 1p
cla outa 0 5p
vinja inna outa dc 0 ac 1

ibb vdd ibb 10u
xb inb innb outb ibb vdd 0 wascol_buffer_open
rb src inb 2k
chb inb 0 1p
clb outb 0 5p
vinjb innb outb dc 0 ac 0
iinjb 0 outb dc 0 ac 1

* copy with its loop closed against the cell, driven together
vstep srcc src dc 0 ac 1
ibc vdd ibc 10u
xc inc innc outc ibc vdd 0 wascol_buffer_open
vtie innc outc 0
ibd vdd ibd 10u
xd inc outd ibd vdd 0 wascol_buffer
rc srcc inc 2k
chc inc 0 1p
clc outc 0 5p
cld outd 0 5p

.control
* Buffer first: its running worst cases live in the plot that is current
* before the first analysis.
* output buffer at 7, 14 and 10 uA of bias, input at 0.3 and 0.8 V
save v(outa) v(inna) i(vinjb) v(outc) v(outd) v(r_vg) v(r_inn) v(t_vg) v(t_inn)
let pm_worst = 180
let ugf_worst = 0
let copy_worst = 0
foreach ib 7u 14u 10u
  alter iba dc = $ib
  alter ibb dc = $ib
  alter ibc dc = $ib
  alter ibd dc = $ib
  foreach level 0.3 0.8
    alter vin dc = $level
    ac dec 40 1 1g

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
    let pm = 180 + phase_ugf
    let ugf_mhz = ugf / 1e6
    let a0_db = 20 * log10(gain_low)
    echo "bias $ib input $level: pm $&pm deg, ugf $&ugf_mhz MHz, gain $&a0_db dB at 10 Hz"
    if pm < pm_worst
      let pm_worst = pm
      let ugf_worst = ugf_mhz
    end
    let diff = vecmax(mag(v(outc) - v(outd)))
    if diff > copy_worst
      let copy_worst = diff
    end
  end
end
echo "pm_buffer_deg = $&pm_worst"
echo "ugf_buffer_mhz = $&ugf_worst"
echo "pm_10u_deg = $&pm"
echo "ugf_10u_mhz = $&ugf_mhz"
echo "copy_mismatch = $&copy_worst"

* charge amplifier
ac dec 100 1k 2G
let reset_gain = -v(r_vg)/v(r_inn)
let transfer_gain = -v(t_vg)/v(t_inn)
let reset_db = db(reset_gain)
let transfer_db = db(transfer_gain)
let reset_ph = 180/pi*cph(reset_gain)
let transfer_ph = 180/pi*cph(transfer_gain)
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
echo "pm_reset_deg = $&pm_reset_deg"
echo "pm_transfer_deg = $&pm_transfer_deg"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "ugf_transfer_mhz = $&ugf_transfer_mhz"
.endc
.end
