* the schematic copy of a cell that the netlist holds
.subckt cell a b
rschematic a b 1k
.ends cell
