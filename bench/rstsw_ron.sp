* wascol_rstsw on-resistance and charge injection
.include ../circuit/wascol_rstsw.spice

vsup vdd 0 {vdd}

* on-resistance near the reference level
vron_a ron_a 0 {vref}
vron_b ron_b 0 {vref + 1m}
xron ron_a ron_b vdd 0 vdd 0 wascol_rstsw

* opening onto a 2 pF virtual-ground node, 2 ns complementary edges
vout out_src 0 {vref}
rout out_src b 100
cvg a 0 2p
vctl ctl_src 0 pwl(0 {vdd} 10n {vdd} 12n 0)
vctl_b ctl_b_src 0 pwl(0 0 10n 0 12n {vdd})
rctl ctl_src ctl 200
rctl_b ctl_b_src ctl_b 200
xinj a b ctl ctl_b vdd 0 wascol_rstsw

.control
op
let ron_kohm = 1m/abs(i(vron_b))/1000
echo "ron_kohm = $&ron_kohm"

tran 0.02n 40n
meas tran va_closed find v(a) at=9n
meas tran va_open find v(a) at=38n
let qinj_fc = 2p*(va_open - va_closed)*1e15
echo "qinj_fc = $&qinj_fc"
.endc
.end
