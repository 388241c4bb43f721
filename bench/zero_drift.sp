wascol zero level against temperature: the zero-current row at -40, 27 and 85 C
.include settle.inc

* The hold node is read where the sequencer's sample edge falls, 300 ns after
* the select, at the corner's process and supply.
.control
save v(sel) v(xcol.hold)
foreach celsius -40 27 85
  option temp = $celsius
  tran 0.5n 1.1u 0 2n
  meas tran t_sel when v(sel)=0.5 rise=1
  let t_sample = t_sel + 300n
  meas tran v_zero find v(xcol.hold) at=t_sample
  let zero_mv = 1e3*v_zero
  if $celsius < 0
    set zero_cold = "$&zero_mv"
  else
    if $celsius > 50
      set zero_hot = "$&zero_mv"
    else
      set zero_room = "$&zero_mv"
    end
  end
end
let drift = 1e3*($zero_hot - $zero_cold)/125
echo "zero_cold_mv = $zero_cold"
echo "zero_room_mv = $zero_room"
echo "zero_hot_mv = $zero_hot"
echo "zero_drift_uv_per_k = $&drift"
.endc
.end
