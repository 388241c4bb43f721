wascol buffer unity-gain DC transfer
.include ../circuit/wascol_buffer.spice

vsup vdd 0 {vdd}
vmeas vdd vddbuf 0
ibref vdd ibias 10u
xbuf in out out ibias vddbuf 0 wascol_buffer
cload out 0 5p

* held sample: transmission gate resistance and the hold capacitor
vin src 0 0.5
rsrc src in 2k
chold in 0 1p

.control
save v(in) v(out) i(vmeas)
let worst = 0
foreach ib 7u 14u 10u
  alter ibref dc = $ib
  dc vin 0.15 0.9 2.5m
  let err = v(out) - v(in)
  meas dc offset find err at=0.5
  let dev = abs(err - offset)
  meas dc follow max dev from=0.2 to=0.85
  meas dc supply find i(vmeas) at=0.5
  let offset_mv = 1e3 * offset
  let follow_mv = 1e3 * follow
  * own supply plus the bias current taken in
  let supply_ua = 1e6 * supply + $ib * 1e6
  echo "bias $ib: offset $&offset_mv mV, follow error $&follow_mv mV, supply $&supply_ua uA"
  if follow_mv > worst
    let worst = follow_mv
  end
end
echo "offset_mv = $&offset_mv"
echo "follow_err_mv = $&worst"
echo "follow_err_10u_mv = $&follow_mv"
echo "ibuf_ua = $&supply_ua"
.endc
