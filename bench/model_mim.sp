wascol model bench: the lone feedback MIM and the step MIM, read at 1 MHz
.include ../circuit/wascol_ca.spice
.include model_step.inc

xca ca_top 0 wascol_ca
vca ca_top 0 dc 0 ac 1
xstep step_top 0 wascol_model_step
vstep step_top 0 dc 0 ac 1

.control
ac lin 1 1meg 1meg
let ca_mim = -imag(i(vca))/(2*pi*1meg)
let c_step = -imag(i(vstep))/(2*pi*1meg)
echo "ca_mim_f = $&ca_mim"
echo "c_step_f = $&c_step"
.endc
.end
