# Sample-and-hold: transmission gate, half-size dummies and Cs
# start from an empty cell, never from a saved one
file delete -force wascol_sh.mag
load wascol_sh -silent
cellname delete (UNNAMED)

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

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

# via stack from metal $low up to metal $high, centred on (x, y)
proc stack {x y low high} {
    for {set level $low} {$level <= $high} {incr level} {
        rect met$level [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set level $low} {$level < $high} {incr level} {
        rect via$level [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    }
}

# Switch sources (in) carry metal on the top 45% and drains (hold) on the
# bottom 45%, so in and hold never run side by side in metal.
device sky130_fd_pr__pfet_01v8_lvt xmp 0 12.295 \
    w 16 l 0.35 nf 1 guard 1 botc 0 viasrc +45 viadrn -45 viagt 100
device sky130_fd_pr__nfet_01v8 xmn 0 0 \
    w 4 l 0.15 nf 1 guard 1 topc 0 viasrc +45 viadrn -45 viagb 100
device sky130_fd_pr__pfet_01v8_lvt xmpd 2.31 8.295 \
    w 8 l 0.35 nf 1 guard 1 topc 0 viagt 100
device sky130_fd_pr__nfet_01v8 xmnd 2.31 -1.0 \
    w 2 l 0.15 nf 1 guard 1 botc 0 viagb 100
device sky130_fd_pr__cap_mim_m3_1 xcs 18.635 8.6 w 22.21 l 22.21

# the two pfet wells abut, one well
rect nwell 1.0 3.375 1.3 13.215

# supplies
rect met1 -2.0 21.4 4.3 22.0
rect met1 -0.865 21.0 0.865 21.4
rect met1 2.0 13.0 2.6 21.4
rect met1 -2.0 -3.6 21.0 -3.0
rect met1 -0.765 -3.0 0.765 -2.6
rect met1 1.545 -3.0 3.075 -2.6
pin vdd met1 -2.0 21.4 -1.5 22.0
pin vss met1 -2.0 -3.6 -1.5 -3.0

# in: switch sources to the west bus. The bus is metal2 because in metal1
# it would face the pfet's hold strip across open space.
rect met1 -1.9 15.9 -0.205 16.3
rect met1 -1.9 0.95 -0.105 1.35
via1 -1.75 16.1
via1 -1.75 1.15
rect met2 -2.0 0.935 -1.5 16.315
pin in met2 -2.0 7.5 -1.5 8.0

# hold: switch drains and both dummies to Cs
rect met1 0.205 7.9 4.3 8.3
rect met1 0.105 -1.2 4.3 -0.8
rect met1 3.8 -1.2 4.3 8.3
stack 4.05 3.5 1 4
rect met4 3.75 3.0 7.6 4.0
pin hold met4 8.0 3.0 9.0 4.0

# Cs bottom plate to vss
rect met3 20.0 -3.6 21.0 -2.6
stack 20.5 -3.3 1 3

# gates: smp_b on the north bus, smp on the south bus
via1 0 20.435
rect met2 -0.15 20.435 0.15 22.8
via1 0 -2.12
rect met2 -0.15 -4.4 0.15 -2.12
rect met1 2.165 0.12 2.455 1.35
via1 2.31 1.35
rect met2 1.46 1.135 2.31 1.565
rect met2 1.46 1.135 1.76 22.8
rect met1 2.165 2.95 2.455 4.155
via1 2.31 2.95
rect met2 2.31 2.735 3.16 3.165
rect met2 2.86 -4.4 3.16 3.165
rect met2 -0.3 22.3 1.76 22.8
rect met2 -0.3 -4.4 3.16 -3.9
pin smp_b met2 -0.3 22.3 0.2 22.8
pin smp met2 -0.3 -4.4 0.2 -3.9

select top cell
writeall force
gds write wascol_sh.gds
quit -noprompt
