wascol model bench: the linearity sweep with the test transistor's current probed
.control
save v(rst) v(sample) @m.xcol.xpix.xmtest.msky130_fd_pr__nfet_01v8[id]
.endc

.include linearity.sp

* The model bench reads these points against the model to hundredths of a
* millivolt, so the sweep runs tighter than the linearity row needs.
.option reltol=1e-4

* test current over the last row's integration, release to sample edge
.control
let half = vecmax(v(sample))/2
meas tran t_release when v(rst)=half fall=last
meas tran t_sample when v(sample)=half fall=last
let id_test = @m.xcol.xpix.xmtest.msky130_fd_pr__nfet_01v8[id]
meas tran q_test integ id_test from=t_release to=t_sample
let tint = t_sample - t_release
let i_mean = q_test/tint
echo "sweep_tint_s = $&tint"
echo "sweep_current_a = $&i_mean"
.endc
.end
