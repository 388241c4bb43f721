# Amplifier reset switch: lvt pfet and nfet in parallel between a and b
# start from an empty cell, never from a saved one
file delete -force wascol_rstsw.mag
load wascol_rstsw -silent
cellname delete (UNNAMED)

source ../../layout/shapes.tcl

# generator cell with its centre at (x, y)
proc device {generator name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set x0 [expr {round($x * 200) - $width / 2}]
    set y0 [expr {round($y * 200) - $height / 2}]
    move to ${x0}i ${y0}i
    select clear
}

proc via1 {x y} {
    rect met1 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    rect met2 [expr {$x - 0.185}] [expr {$y - 0.215}] [expr {$x + 0.185}] [expr {$y + 0.215}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

device sky130_fd_pr__pfet_01v8_lvt xmp 0 0 \
    w 10 l 0.35 nf 1 guard 1 topc 0 viagt 100
device sky130_fd_pr__nfet_01v8 xmn 3.0 -1.475 \
    w 7 l 0.15 nf 1 guard 1 topc 0 viagr 100

# a on the sources, b on the drains
via1 -0.32 1.5
via1 2.73 1.5
rect met2 -1.6 1.25 2.965 1.75
pin a met2 -1.6 1.25 -1.1 1.75
via1 0.32 -3.5
via1 3.27 -3.5
rect met2 0.135 -3.75 4.6 -3.25
pin b met2 4.1 -3.75 4.6 -3.25

# gates
rect met1 -0.155 -7.0 0.155 -5.025
pin ctl_b met1 -0.25 -7.5 0.25 -7.0
rect met1 2.855 -7.0 3.145 -4.98
pin ctl met1 2.75 -7.5 3.25 -7.0

# well and substrate taps
pin vdd met1 -0.25 5.4 0.25 5.9
pin vss met1 3.54 1.0 4.04 1.5

select top cell
writeall force
gds write wascol_rstsw.gds
quit -noprompt
