* wascol pixel: dark droop of pix with the select open and the test gate off
.include ../circuit/wascol_pixel.spice
.include ../circuit/wascol_drivers.spice

vdd vdd 0 {vdd}
vvr vr 0 {vr}
vvref vref 0 {vref}
vvdi vdi 0 {vdi}
vbus bus 0 {vref}

* reset released at 100 ns, select held open
vrst rst_in 0 pwl(0 {vdd} 100n {vdd} 102n 0)
vrst_b rst_b_in 0 pwl(0 0 100n 0 102n {vdd})
rrst rst_in rst 100
rrst_b rst_b_in rst_b 100
xdrv 0 vdd 0 vdd rst rst_b 0 vdd 0 vdd
+ amp_rst_t amp_rst_c sel_t sel_c rst_t rst_c sample_t sample_c comp_t comp_c vref vdd 0 wascol_drivers
camp_t amp_rst_t 0 100f
camp_c amp_rst_c 0 100f
csmp_t sample_t 0 50f
csmp_c sample_c 0 50f

xpix bus rst_c sel_t sel_c vr vref vdi 0 det vdd 0 wascol_pixel

* The droop is read to tens of microvolts, so the solver's junction
* conductance is taken down to the devices' own leakage.
.option gmin=1e-15 reltol=1e-5
.control
save v(xpix.pix) v(rst_in)
tran 1n 12.7u 0 20n
meas tran v_start find v(xpix.pix) at=0.2u
meas tran v_end find v(xpix.pix) at=12.7u
let droop = 1e3*abs(v_start - v_end)
let leak = 1e9*0.5e-12*abs(v_start - v_end)/12.5e-6
echo "dark_droop_mv = $&droop"
echo "dark_leak_na = $&leak"
.endc
.end
