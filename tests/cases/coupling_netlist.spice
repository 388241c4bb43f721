* flat netlist with parasitic capacitors, written for the coupling tests
.subckt wascol_core vg inn vg_sw amp_out hold vref ibias amp_rst amp_rst_b sample sample_b vdd vss
C0 amp_out hold 0.12f
C1 hold amp_out 8.0e-17
C2 amp_out vss 25.3f
C3 hold vss 1.2p
C4 vg amp_out 0.5p
.ends
