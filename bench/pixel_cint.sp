* wascol pixel: integration capacitance and test current
.include ../circuit/wascol_pixel.spice

vdd vdd 0 {vdd}
vvr vr 0 {vr} ac 1
vvref vref 0 {vref}
vvdi vdi 0 {vdi}
vrstb rst_b 0 0
vsel sel 0 0
vselb sel_b 0 {vdd}
vbus bus 0 {vref}
xpix bus rst_b sel sel_b vr vref vdi vtest det vdd 0 wascol_pixel

* test current bias: a replica of Mtest fed 20 nA
itest_ref 0 vtest 20n
XMtest_rep vtest vtest 0 0 sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* small-signal capacitance at pix through the closed reset, 0.9 to 1.5 V,
* with the test current off so that pix sits at vr
alter itest_ref dc = 0

let level = vector(7)*0.1 + 0.9
let cap = vector(7)
let k = 0
while k < 7
  alter vvr dc = level[k]
  ac lin 1 1k 1k
  let cap[k] = -imag(i(vvr))/(2*pi*1k)
  setplot const
  let k = k + 1
end
let cap_low = cap[0]*1e12
let cap_high = cap[6]*1e12
echo "cint_0v9_pf = $&cap_low"
echo "cint_1v5_pf = $&cap_high"

* charge over 0.9 to 1.5 V by Simpson's rule, divided by 0.6 V
let charge = 0.1/3*(cap[0] + 4*cap[1] + 2*cap[2] + 4*cap[3] + 2*cap[4] + 4*cap[5] + cap[6])
let cint_pf = charge/0.6*1e12
echo "cint_pf = $&cint_pf"

* leakage out of pix with the test current off, pix at vr
op
let pix_leak_pa = -i(vvr)*1e12
echo "pix_leak_pa = $&pix_leak_pa"

* Test current through the closed select with the reset open, as the
* column's own pixel carries it during a transfer.
let supply = v(vdd)
alter vvr dc = 1.5
alter itest_ref dc = 20n
alter vrstb dc = $&supply
alter vsel dc = $&supply
alter vselb dc = 0
op
let itest_na = -i(vbus)*1e9
let vtest_v = v(vtest)
let det_v = v(det)
echo "itest_na = $&itest_na"
echo "vtest_v = $&vtest_v"
echo "det_v = $&det_v"
.endc
.end
