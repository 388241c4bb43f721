# Feedback capacitor Ca, one 0.5 pF MIM
# start from an empty cell, never from a saved one
file delete -force wascol_ca.mag
load wascol_ca -silent
cellname delete (UNNAMED)

source ../../layout/shapes.tcl

# Magic puts about 0.09 fF/um2 between the plates on top of the device, so
# the side is trimmed until device, plates and straps give 0.500 pF at tt.
set side 15.28

# south-west corner fixed, so the core's straps meet the same plate edges
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc w $side l $side
select cell xc
move to -8.76um -8.03um
set east [expr {[lindex [box values] 2] / 200.0}]

# top plate is the met4 over capm, bottom plate the met4 strip on the east edge
pin top met4 -1.0 -0.5 0.0 0.5
pin bot met4 [expr {$east - 0.52}] -0.5 $east 0.5

select top cell
writeall force
gds write wascol_ca.gds
quit -noprompt
