wascol model bench: the pixel's charge at select with no current, at three Vr points
.include ../circuit/wascol_pixel.spice
.include ../circuit/wascol_bus.spice
.include ../circuit/wascol_drivers.spice

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvtest vtest 0 0

* One row as the sequencer gives it, released at 1 us for 7 clocks
vrst rst_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 1.45u 0 1.452u {vdd})
vsel sel_src 0 pwl(0 0 1.05u 0 1.052u {vdd} 1.4u {vdd} 1.402u 0)
rs_rst rst_src rst 200
rs_sel sel_src sel 200

* pixel at the far end of the bus, vg held at Vref at the near end
xdrv 0 sel rst 0 amp_rst_t amp_rst_b sel_t sel_b rst_t rst_b sample_t sample_b vdd 0 wascol_drivers
xpix far rst_b sel_t sel_b vr vref vdi vtest det vdd 0 wascol_pixel
xbus near far vr vref vdd 0 wascol_bus
rvg near vg 5
vvg vg 0 {vref}

* unused driver outputs, loaded as in the column
camp_t amp_rst_t 0 100f
camp_b amp_rst_b 0 100f
csmp_t sample_t 0 50f
csmp_b sample_b 0 50f

* The same tolerance as the pixel deck, whose charges these continue.
.option reltol=1e-5
.control
save i(vvg) v(rst) v(sel) v(vr)
echo "vr_v charge_c" > model_zero_points.txt
foreach level 1.45 1.50 1.55
  alter vvr dc = $level
  tran 0.2n 1.8u 0 2n
  let half = vecmax(v(rst))/2
  let t_release = -1
  let t_select = -1
  meas tran t_release when v(rst)=half fall=1
  meas tran t_select when v(sel)=half rise=1
  if t_release > 0 and t_select > t_release
    let t_from = t_select - 5n
    let t_sample = t_select + 300n
    let vr_level = -1
    let charge = 1
    meas tran vr_level find v(vr) at=t_release
    meas tran charge integ i(vvg) from=t_from to=t_sample
    echo "$&vr_level $&charge" >> model_zero_points.txt
  else
    echo "no row at $level V" >> model_zero_points.txt
  end
end
.endc
.end
