wascol settling: zero-current row, select held 2 us for the final value
.include settle.inc

.control
save v(sel) v(amp_out) v(xcol.hold) v(out) v(vg) v(xcol.xpix.pix)
tran 0.2n 2.8u 0 1n
meas tran t_sel when v(sel)=0.5 rise=1
let t_final = t_sel + 2u
let t_mid = t_sel + 1u
let t_250 = t_sel + 250n
let t_before = t_sel - 2n
meas tran v_final find v(xcol.hold) at=t_final
meas tran v_mid find v(xcol.hold) at=t_mid
meas tran v_start find v(amp_out) at=t_before
meas tran pix_250 find v(xcol.xpix.pix) at=t_250
meas tran vg_250 find v(vg) at=t_250

let err = abs(v(xcol.hold) - v_final)
meas tran t_last when err=0.6m cross=last

let settle = 1e9*(t_last - t_sel)
let step = 1e3*(v_final - v_start)
let slope = abs(1e3*(v_final - v_mid))
let pix_err = abs(1e3*(pix_250 - vg_250))
echo "step_mv = $&step"
echo "settle_ns = $&settle"
echo "pix_vg_err_mv = $&pix_err"
echo "slope_mv_per_us = $&slope"

* trace and marks for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(sel) v(amp_out) v(xcol.hold) v(out)
echo "t_sel_s v_final_v t_last_s" > settle_marks.txt
echo "$&t_sel $&v_final $&t_last" >> settle_marks.txt
.endc
.end
