wascol bias loop-broken sweep
.include ../circuit/wascol_bias.spice

vsup vdd 0 {vdd}
xbias ota buf vdd 0 wascol_bias

* consumer diodes, as the OTA and the buffer have them
vmota ota dota 0
xnota dota dota 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
vmbuf buf dbuf 0
xnbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* The mirror gate line is held by vbreak, so every mirror branch carries the
* current that the line sets, and the loop's pull on the line (weak-inversion
* pair plus start-up) is what comes back. Both are scaled to the OTA output.
vbreak xbias.vpg 0 1

.control
save v(vdd) i(vbreak) i(vmota) i(vmbuf) @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
op
let vtop = v(vdd)
let vlow = vtop - 1.4
dc vbreak $&vlow $&vtop 2m
let diode = @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let injected = i(vmota)
let returned = injected * (1 - i(vbreak) / diode)
let excess = returned - injected

* crossings in the window of 0.5 to 100 uA injected
let n = length(injected)
let count = 0
let crossing = 0
let k = 1
while k < n
  let a = injected[k-1]
  let b = injected[k]
  if a > 0.5u & b > 0.5u & a < 100u & b < 100u
    let ea = excess[k-1]
    let eb = excess[k]
    if ea * eb < 0 | eb = 0
      let count = count + 1
      let crossing = k
    end
  end
  let k = k + 1
end

* output currents at the last crossing, interpolated
let j = crossing
if j < 1
  let j = 1
end
let ea = excess[j-1]
let eb = excess[j]
let f = ea / (ea - eb)
let ibuf = i(vmbuf)
let ibias_ua = 1e6 * (injected[j-1] + f * (injected[j] - injected[j-1]))
let ibuf_ua = 1e6 * (ibuf[j-1] + f * (ibuf[j] - ibuf[j-1]))
let iloop_ua = 1e6 * (diode[j-1] + f * (diode[j] - diode[j-1]))
let lowest_ua = 1e6 * vecmin(injected)
let highest_ua = 1e6 * vecmax(injected)
echo "crossings = $&count"
echo "ibias_ua = $&ibias_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "iloop_ua = $&iloop_ua"
echo "swept_from_ua = $&lowest_ua"
echo "swept_to_ua = $&highest_ua"
.endc
