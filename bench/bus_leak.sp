* wascol column bus: leakage and capacitance at 0.9 V
.include ../circuit/wascol_bus.spice

vdd vdd 0 {vdd}
vvr vr 0 {vr}
vvref vref 0 {vref}
vbus near 0 {vref} ac 1
xbus near far vr vref vdd 0 wascol_bus

.control
op
let leak = abs(i(vbus))*1e9
echo "bus_leak_na = $&leak"

* ngspice puts gmin (1e-12 S) across every junction, 0.7 pA for each drain
* at 0.72 V of reverse bias. Rerun without it for the device leakage alone.
option gmin=1e-15
op
let leak_device = abs(i(vbus))*1e9
echo "bus_leak_device_na = $&leak_device"

ac lin 1 100k 100k
let cap_pf = -imag(i(vbus))/(2*pi*100k)*1e12
echo "bus_cap_pf = $&cap_pf"
.endc
.end
