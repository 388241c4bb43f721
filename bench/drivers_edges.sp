* wascol switch drivers: edges, true/complement skew and supply current
.include ../circuit/wascol_drivers.spice
.include ../circuit/wascol_pixel.spice
.include ../circuit/wascol_comp.spice
.include ../circuit/wascol_rstsw.spice
.include ../circuit/wascol_sh.spice

vdd vdd 0 {vdd}
vvr vr 0 {vr}
vvref vref 0 {vref}
vvdi vdi 0 {vdi}

* one 1 us row as the sequencer gives it, each line and its complement
vamp amp_rst_in 0 pwl(0 0 10n 0 12n {vdd} 210n {vdd} 212n 0)
vsel sel_in 0 pwl(0 0 260n 0 262n {vdd} 610n {vdd} 612n 0)
vsmp sample_in 0 pwl(0 0 260n 0 262n {vdd} 560n {vdd} 562n 0)
vrst rst_in 0 pwl(0 0 660n 0 662n {vdd} 960n {vdd} 962n 0)
vcomp comp_in 0 pwl(0 0 260n 0 262n {vdd} 610n {vdd} 612n 0)
vamp_b amp_rst_b_in 0 pwl(0 {vdd} 10n {vdd} 12n 0 210n 0 212n {vdd})
vsel_b sel_b_in 0 pwl(0 {vdd} 260n {vdd} 262n 0 610n 0 612n {vdd})
vsmp_b sample_b_in 0 pwl(0 {vdd} 260n {vdd} 262n 0 560n 0 562n {vdd})
vrst_b rst_b_in 0 pwl(0 {vdd} 660n {vdd} 662n 0 960n 0 962n {vdd})
vcomp_b comp_b_in 0 pwl(0 {vdd} 260n {vdd} 262n 0 610n 0 612n {vdd})
ramp amp_rst_in amp_rst 200
rsel sel_in sel 200
rsmp sample_in sample 200
rrst rst_in rst 200
rcomp comp_in comp 200
ramp_b amp_rst_b_in amp_rst_b 200
rsel_b sel_b_in sel_b 200
rsmp_b sample_b_in sample_b 200
rrst_b rst_b_in rst_b 200
rcomp_b comp_b_in comp_b 200

xdrv amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b
+ amp_rst_t amp_rst_c sel_t sel_c rst_t rst_c sample_t sample_c comp_t comp_c vref vdd 0 wascol_drivers

* Loads are the switches' own gates (the core's reset switch and S&H, the
* pixel, the compensation device) with 20 fF of wire on every line.
xrstsw vref vref amp_rst_t amp_rst_c vdd 0 wascol_rstsw
xsh vref hold sample_t sample_c vref vdd 0 wascol_sh
chold hold 0 1p
xcomp vref comp_t vdd wascol_comp
xpix bus rst_c sel_t sel_c vr vref vdi 0 det vdd 0 wascol_pixel
vbus bus 0 {vref}
camp_t amp_rst_t 0 20f
camp_c amp_rst_c 0 20f
csmp_t sample_t 0 20f
csmp_c sample_c 0 20f
csel_t sel_t 0 20f
csel_c sel_c 0 20f
crst_t rst_t 0 20f
crst_c rst_c 0 20f
ccomp_t comp_t 0 20f

.control
tran 20p 1000n 0 100p
let vmax = v(vdd)[0]
let lo = 0.1*vmax
let hi = 0.9*vmax
let mid = 0.5*vmax
let worst = 0
foreach s amp_rst sel rst sample
  meas tran rt trig v({$s}_t) val=$&lo rise=1 targ v({$s}_t) val=$&hi rise=1
  meas tran ft trig v({$s}_t) val=$&hi fall=1 targ v({$s}_t) val=$&lo fall=1
  meas tran rb trig v({$s}_c) val=$&lo rise=1 targ v({$s}_c) val=$&hi rise=1
  meas tran fb trig v({$s}_c) val=$&hi fall=1 targ v({$s}_c) val=$&lo fall=1
  meas tran tr when v({$s}_t)=$&mid rise=1
  meas tran bf when v({$s}_c)=$&mid fall=1
  meas tran tf when v({$s}_t)=$&mid fall=1
  meas tran br when v({$s}_c)=$&mid rise=1
  let rise_t = rt*1e9
  let fall_t = ft*1e9
  let rise_b = rb*1e9
  let fall_b = fb*1e9
  let skew_on = abs(tr - bf)*1e9
  let skew_off = abs(tf - br)*1e9
  echo "{$s}_t_rise_ns = $&rise_t"
  echo "{$s}_t_fall_ns = $&fall_t"
  echo "{$s}_b_rise_ns = $&rise_b"
  echo "{$s}_b_fall_ns = $&fall_b"
  echo "{$s}_skew_on_ns = $&skew_on"
  echo "{$s}_skew_off_ns = $&skew_off"
  let worst = max(worst, max(skew_on, skew_off))
  unlet rt ft rb fb tr bf tf br
end
echo "skew_ns = $&worst"
meas tran qdd integ i(vdd) from=0 to=1000n
let drivers_supply_ua = -qdd/1000n*1e6
echo "drivers_supply_ua = $&drivers_supply_ua"
.endc
.end
