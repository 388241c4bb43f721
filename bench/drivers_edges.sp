* wascol switch drivers: edges, true/complement skew and supply current
.include ../circuit/wascol_drivers.spice
.include ../circuit/wascol_pixel.spice

vdd vdd 0 {vdd}
vvr vr 0 {vr}
vvref vref 0 {vref}
vvdi vdi 0 {vdi}

* one 1 us row: amp_rst 0 to 200 ns, sel and sample from 250 ns, rst from 650 ns
vamp amp_rst_in 0 pwl(0 0 10n 0 12n {vdd} 210n {vdd} 212n 0)
vsel sel_in 0 pwl(0 0 260n 0 262n {vdd} 610n {vdd} 612n 0)
vsmp sample_in 0 pwl(0 0 260n 0 262n {vdd} 560n {vdd} 562n 0)
vrst rst_in 0 pwl(0 0 660n 0 662n {vdd} 960n {vdd} 962n 0)
ramp amp_rst_in amp_rst 100
rsel sel_in sel 100
rsmp sample_in sample 100
rrst rst_in rst 100

xdrv amp_rst sel rst sample amp_rst_t amp_rst_b sel_t sel_b rst_t rst_b sample_t sample_b vdd 0 wascol_drivers

* loads: the amplifier reset switch with dummies, the S&H gate, the pixel and its row wires
camp_t amp_rst_t 0 100f
camp_b amp_rst_b 0 100f
csmp_t sample_t 0 50f
csmp_b sample_b 0 50f
csel_t sel_t 0 20f
csel_b sel_b 0 20f
crst_t rst_t 0 20f
crst_b rst_b 0 20f
xpix bus rst_b sel_t sel_b vr vref vdi 0 det vdd 0 wascol_pixel
vbus bus 0 {vref}

.control
tran 20p 1000n
let vmax = v(vdd)[0]
let lo = 0.1*vmax
let hi = 0.9*vmax
let mid = 0.5*vmax
let worst = 0
foreach s amp_rst sel rst sample
  meas tran rt trig v({$s}_t) val=$&lo rise=1 targ v({$s}_t) val=$&hi rise=1
  meas tran ft trig v({$s}_t) val=$&hi fall=1 targ v({$s}_t) val=$&lo fall=1
  meas tran rb trig v({$s}_b) val=$&lo rise=1 targ v({$s}_b) val=$&hi rise=1
  meas tran fb trig v({$s}_b) val=$&hi fall=1 targ v({$s}_b) val=$&lo fall=1
  meas tran tr when v({$s}_t)=$&mid rise=1
  meas tran bf when v({$s}_b)=$&mid fall=1
  meas tran tf when v({$s}_t)=$&mid fall=1
  meas tran br when v({$s}_b)=$&mid rise=1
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
