* wascol charge amplifier loop gain in reset and in transfer
.include ../circuit/wascol_ota.spice
.include ../circuit/wascol_ca.spice
.include ../circuit/wascol_rstsw.spice
.include ../circuit/wascol_sh.spice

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

.control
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
