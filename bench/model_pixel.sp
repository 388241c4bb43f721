wascol model bench: pixel charge at select after the shortest and the longest integration
.include ../circuit/wascol_pixel.spice
.include ../circuit/wascol_bus.spice
.include ../circuit/wascol_drivers.spice

.include supplies.inc
.include replica.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
rvtest vtest_bias vtest 1k

* Two rows as the sequencer gives them, with the select 6 clocks before the
* sample edge: released at 1 us for 7 clocks, then at 2 us for 250.
vrst rst_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 1.45u 0 1.452u {vdd} 2u {vdd} 2.002u 0)
vsel sel_src 0 pwl(0 0 1.05u 0 1.052u {vdd} 1.4u {vdd} 1.402u 0 14.2u 0 14.202u {vdd})
vrst_b rst_b_src 0 pwl(0 0 1u 0 1.002u {vdd} 1.45u {vdd} 1.452u 0 2u 0 2.002u {vdd})
vsel_b sel_b_src 0 pwl(0 {vdd} 1.05u {vdd} 1.052u 0 1.4u 0 1.402u {vdd} 14.2u {vdd} 14.202u 0)
rs_rst rst_src rst 200
rs_sel sel_src sel 200
rs_rst_b rst_b_src rst_b 200
rs_sel_b sel_b_src sel_b 200

* pixel at the far end of the bus, vg held at Vref at the near end
xdrv 0 vdd sel sel_b rst rst_b 0 vdd 0 vdd
+ amp_rst_t amp_rst_c sel_t sel_c rst_t rst_c sample_t sample_c comp_t comp_c vref vdd 0 wascol_drivers
xpix far rst_c sel_t sel_c vr vref vdi vtest det vdd 0 wascol_pixel
xbus near far vr vref vdd 0 wascol_bus
rvg near vg 5
vvg vg 0 {vref}

* unused driver outputs, loaded as in the column
camp_t amp_rst_t 0 100f
camp_c amp_rst_c 0 100f
csmp_t sample_t 0 50f
csmp_c sample_c 0 50f

* The charge is an integral of the held source's current, which came out
* 0.1% apart between the default tolerance and this one.
.option reltol=1e-5
.control
save i(vvg) v(rst) v(sel) @m.xpix.xmtest.msky130_fd_pr__nfet_01v8[id]
tran 0.2n 14.55u 0 2n
let half = vecmax(v(rst))/2

* charge into vg from 5 ns before each select to its sample edge
meas tran t_release1 when v(rst)=half fall=1
meas tran t_select1 when v(sel)=half rise=1
let t_from1 = t_select1 - 5n
let t_sample1 = t_select1 + 300n
meas tran charge1 integ i(vvg) from=t_from1 to=t_sample1
let tint1 = t_sample1 - t_release1
echo "short_tint_s = $&tint1"
echo "short_charge_c = $&charge1"

meas tran t_release2 when v(rst)=half fall=2
meas tran t_select2 when v(sel)=half rise=2
let t_from2 = t_select2 - 5n
let t_sample2 = t_select2 + 300n
meas tran charge2 integ i(vvg) from=t_from2 to=t_sample2
let tint2 = t_sample2 - t_release2
echo "long_tint_s = $&tint2"
echo "long_charge_c = $&charge2"

* test transistor's own current over the longer row
let id_test = @m.xpix.xmtest.msky130_fd_pr__nfet_01v8[id]
meas tran q_test integ id_test from=t_release2 to=t_sample2
let i_test = q_test/tint2
echo "test_current_a = $&i_test"
.endc
.end
