* Zero-current row with the select and sample held: the column as the settle decks drive it
.include ../circuit/wascol_column.spice

.include supplies.inc
vvref vref_src 0 {vref}
rvref vref_src vref 50
vvtest vtest 0 0

* row timing as the sequencer gives it, with the select and sample held
vamp_rst amp_rst_src 0 pwl(0 {vdd} 0.7u {vdd} 0.702u 0)
vrst rst_src 0 pwl(0 {vdd} 0.6u {vdd} 0.602u 0)
vsel sel_src 0 pwl(0 0 0.75u 0 0.752u {vdd})
vsample sample_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
vcomp comp_src 0 pwl(0 0 0.75u 0 0.752u {vdd})
vamp_rst_b amp_rst_b_src 0 pwl(0 0 0.7u 0 0.702u {vdd})
vrst_b rst_b_src 0 pwl(0 0 0.6u 0 0.602u {vdd})
vsel_b sel_b_src 0 pwl(0 {vdd} 0.75u {vdd} 0.752u 0)
vsample_b sample_b_src 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vcomp_b comp_b_src 0 pwl(0 {vdd} 0.75u {vdd} 0.752u 0)
rs_amp_rst amp_rst_src amp_rst 200
rs_rst rst_src rst 200
rs_sel sel_src sel 200
rs_sample sample_src sample 200
rs_comp comp_src comp 200
rs_amp_rst_b amp_rst_b_src amp_rst_b 200
rs_rst_b rst_b_src rst_b 200
rs_sel_b sel_b_src sel_b 200
rs_sample_b sample_b_src sample_b 200
rs_comp_b comp_b_src comp_b 200

xcol out vg amp_out amp_rst amp_rst_b sel sel_b rst rst_b sample sample_b comp comp_b vr vref vdi vtest vdd 0 wascol_column
cload out 0 5p

* The output slope is read to microvolts, so the solver's own junction
* conductance (default gmin, about 0.1 nA on the bus) is taken down and the
* time steps are held to a tighter tolerance; at the default reltol the charge
* error alone gave 0.8 mV/us at ss_hot.
.option gmin=1e-15 reltol=1e-5
