* wascol pixel: charge transfer through the select onto a held bus
.include ../circuit/wascol_pixel.spice
.include ../circuit/wascol_bus.spice
.include ../circuit/wascol_drivers.spice

vdd vdd 0 {vdd}
vvr vr 0 {vr}
vvref vref 0 {vref}
vvdi vdi 0 {vdi}

* row timing: reset released at 20 ns, select at 100 ns
vrst rst_in 0 pwl(0 {vdd} 20n {vdd} 22n 0)
vsel sel_in 0 pwl(0 0 100n 0 102n {vdd})
vrst_b rst_b_in 0 pwl(0 0 20n 0 22n {vdd})
vsel_b sel_b_in 0 pwl(0 {vdd} 100n {vdd} 102n 0)
rrst rst_in rst 100
rsel sel_in sel 100
rrst_b rst_b_in rst_b 100
rsel_b sel_b_in sel_b 100
xdrv 0 vdd sel sel_b rst rst_b 0 vdd 0 vdd
+ amp_rst_t amp_rst_c sel_t sel_c rst_t rst_c sample_t sample_c comp_t comp_c vref vdd 0 wascol_drivers
camp_t amp_rst_t 0 100f
camp_c amp_rst_c 0 100f
csmp_t sample_t 0 50f
csmp_c sample_c 0 50f

* pixel at the far end, amplifier virtual ground as a held source at the near end
xpix far rst_c sel_t sel_c vr vref vdi 0 det vdd 0 wascol_pixel
xbus near far vr vref vdd 0 wascol_bus
rvg near vg 5
vvg vg 0 {vref}

* switch resistance: a second pixel, selected, with 1 uA drawn through Minj
xron bus_ron vdd vdd 0 vr vref vdi 0 det_ron vdd 0 wascol_pixel
vbus_ron bus_ron 0 {vref}
iron det_ron 0 1u

.control
op
let ron_kohm = (v(bus_ron) - v(xron.pix))/1u/1k
echo "ron_kohm = $&ron_kohm"

tran 0.1n 360n
let vmid = v(vdd)[0]/2
meas tran tsel when v(sel_in)=$&vmid rise=1
let err = v(xpix.pix) - v(vref)
meas tran start find v(xpix.pix) at=tsel
let pix_start_mv = (start - v(vr)[0])*1e3
echo "pix_start_mv = $&pix_start_mv"

* tail time constant from 60 mV to 6 mV of error
meas tran t1 when err=0.06 fall=1
meas tran t2 when err=0.006 fall=1
let tau_ns = (t2 - t1)/ln(10)*1e9
echo "tau_ns = $&tau_ns"
meas tran t3 when err=0.0006 fall=last
let settle_ns = (t3 - tsel)*1e9
echo "pix_settle_ns = $&settle_ns"

let tend = tsel + 250n
meas tran final find err at=tend
let pix_err_mv = final*1e3
echo "pix_err_mv = $&pix_err_mv"

* charge into the held bus, from 5 ns before the select edge
let tstart = tsel - 5n
meas tran charge integ i(vvg) from=tstart to=tend
let charge_fc = charge*1e15
echo "charge_fc = $&charge_fc"
.endc
.end
