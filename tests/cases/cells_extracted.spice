* The cells of bench plots
* wascol_core, extracted by Magic
.subckt wascol_core vg amp_out vdd vss
c1 vg amp_out 0.5p
.ends wascol_core
