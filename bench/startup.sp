wascol bias start-up from zero, 1 us and 1 ms supply ramps
.include ../circuit/wascol_bias.spice

* fast ramp
vfast vddf 0 pwl(0 0 1u {vdd})
xfast otaf buff vddf 0 wascol_bias
vmotaf otaf dotaf 0
xnotaf dotaf dotaf 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
vmbuff buff dbuff 0
xnbuff dbuff dbuff 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* slow ramp
vslow vdds 0 pwl(0 0 1m {vdd})
xslow otas bufs vdds 0 wascol_bias
vmotas otas dotas 0
xnotas dotas dotas 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
vmbufs bufs dbufs 0
xnbufs dbufs dbufs 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* supply already up, core held in its zero-current state at the start
vheld vddh 0 {vdd}
xheld otah bufh vddh 0 wascol_bias
vmotah otah dotah 0
xnotah dotah dotah 0 0 sky130_fd_pr__nfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
vmbufh bufh dbufh 0
xnbufh dbufh dbufh 0 0 sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ic v(vddh)={vdd} v(xheld.vpg)={vdd} v(xheld.vng)=0 v(xheld.vg3)=0 v(xheld.kick)=0 v(otah)=0 v(bufh)=0

.control
save i(vmotaf) i(vmotas) i(vmotah) i(vmbuff) i(vmbufs) i(vfast) i(vslow)
* uic starts every node at 0 V with the supplies, so no operating point is used
tran 20n 1.06m 0 200n uic

let ifast = i(vmotaf)
let islow = i(vmotas)
meas tran ifast_end avg ifast from=1.04m to=1.06m
meas tran islow_end avg islow from=1.04m to=1.06m
meas tran ibuff_end avg i(vmbuff) from=1.04m to=1.06m
meas tran supply_end avg i(vfast) from=1.04m to=1.06m
meas tran iheld_end avg i(vmotah) from=1.04m to=1.06m
let errheld = abs(i(vmotah) / iheld_end - 1)
meas tran theld when errheld=0.02 cross=last
let startheld = theld * 1e6
let errfast = abs(ifast / ifast_end - 1)
let errslow = abs(islow / islow_end - 1)
meas tran tfast when errfast=0.02 cross=last
meas tran tslow when errslow=0.02 cross=last

* time past the end of each ramp, none when the current is in band before it.
* The held copy counts from t = 0, where its supply is already up.
let startfast = (tfast - 1u) * 1e6
let startslow = (tslow - 1m) * 1e6
if startfast < 0
  let startfast = 0
end
if startslow < 0
  let startslow = 0
end
let start_us = startfast
if startslow > start_us
  let start_us = startslow
end
if startheld > start_us
  let start_us = startheld
end
let start_match_pct = 100 * abs(ifast_end - islow_end) / islow_end
let heldmatch = 100 * abs(iheld_end - islow_end) / islow_end
if heldmatch > start_match_pct
  let start_match_pct = heldmatch
end
let ibias_ua = 1e6 * ifast_end
let ibuf_ua = 1e6 * ibuff_end
let ibias_total_ua = -1e6 * supply_end
echo "start_us = $&start_us"
echo "start_fast_us = $&startfast"
echo "start_slow_us = $&startslow"
echo "start_held_us = $&startheld"
echo "start_match_pct = $&start_match_pct"
echo "ibias_ua = $&ibias_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "ibias_total_ua = $&ibias_total_ua"
.endc
