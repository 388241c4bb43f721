* a level above the netlist's cell
.include cell.spice
.subckt level a b
xcell a b cell
.ends level
