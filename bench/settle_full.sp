wascol settling on a full step: the settle row's run, with Vr raised where the step falls short of 0.6 V
.include settle.inc

* Where the zero level sits above 0.3 V the step from the reset level is short
* of 0.6 V. The run is then repeated with Vr raised by the missing step over a
* charge gain of 0.9, the lowest over the corners, so that the step reaches
* 0.6 V; Vr stays at {vr} in every other bench.
.control
save v(sel) v(amp_out) v(xcol.hold) v(vr_src)
set pass = 1
while $pass <= 2
  tran 0.2n 2.8u 0 1n
  meas tran t_sel when v(sel)=0.5 rise=1
  let t_final = t_sel + 2u
  let t_before = t_sel - 2n
  meas tran v_final find v(xcol.hold) at=t_final
  meas tran v_start find v(amp_out) at=t_before
  meas tran vr_level find v(vr_src) at=100n
  let step = v_start - v_final
  let vr_used = vr_level
  set vr_run = "$&vr_used"
  if step >= 0.6
    break
  end
  if $pass = 2
    echo "settle_full: the step is still short of 0.6 V with Vr raised"
    quit 1
  end
  let vr_next = vr_level + (0.6 - step)/0.9 + 2m
  set vr_run = "$&vr_next"
  alter vvr = $vr_run
  set pass = 2
end

let err = abs(v(xcol.hold) - v_final)
meas tran t_last when err=0.6m cross=last
let settle = 1e9*(t_last - t_sel)
let step_mv = 1e3*step
echo "vr_v = $vr_run"
echo "full_step_mv = $&step_mv"
echo "settle_full_ns = $&settle"
.endc
.end
