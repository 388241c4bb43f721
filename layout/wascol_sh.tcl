# Sample-and-hold: T-switch, middle clamp, half-size dummies and Cs
# start from an empty cell, never from a saved one
file delete -force wascol_sh.mag
load wascol_sh -silent
cellname delete (UNNAMED)

source ../../layout/shapes.tcl

# Generator cell centred on x, with its centre, top or bottom edge on y.
# The generators draw the drain strip on the west and the source strip on
# the east; a via coverage of +N covers the bottom part, -N the top part.
proc device {generator name x y edge args} {
    box 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set x0 [expr {round($x * 200) - $width / 2}]
    switch $edge {
        top {set y0 [expr {round($y * 200) - $height}]}
        bottom {set y0 [expr {round($y * 200)}]}
        default {set y0 [expr {round($y * 200) - $height / 2}]}
    }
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

# Columns from west to east: input gate, clamp, hold gate, dummies. in
# stays west and hold east with mid between them, so amp_out reaches hold
# only through a node that is clamped while holding. Every gate contact
# faces the smp and smp_b lines that run between the nfet and pfet rows.
set x1 0.0
set xc 2.6
set x2 5.2
set x3 7.51
set ntop 2.9
set pbottom 4.2

# input gate, in on the west strips
device sky130_fd_pr__pfet_01v8_lvt xmp1 $x1 $pbottom bottom \
    w 16 l 0.35 nf 1 guard 1 topc 0 viagt 100 viadrn -45 viasrc 100
device sky130_fd_pr__nfet_01v8 xmn1 $x1 $ntop top \
    w 4 l 0.15 nf 1 guard 1 botc 0 viagb 100 viadrn -45 viasrc +45

# middle clamp, vref on the west strip
device sky130_fd_pr__nfet_01v8 xmc $xc $ntop top \
    w 1 l 0.15 nf 1 guard 1 botc 0 viagb 100

# hold gate, hold on the east strips
device sky130_fd_pr__pfet_01v8_lvt xmp2 $x2 $pbottom bottom \
    w 16 l 0.35 nf 1 guard 1 topc 0 viagt 100 viadrn 100 viasrc +45
device sky130_fd_pr__nfet_01v8 xmn2 $x2 $ntop top \
    w 4 l 0.15 nf 1 guard 1 botc 0 viagb 100 viadrn +45 viasrc -45

# dummies, both strips on hold
device sky130_fd_pr__pfet_01v8_lvt xmpd $x3 $pbottom bottom \
    w 8 l 0.35 nf 1 guard 1 topc 0 viagt 100
device sky130_fd_pr__nfet_01v8 xmnd $x3 $ntop top \
    w 2 l 0.15 nf 1 guard 1 botc 0 viagb 100

device sky130_fd_pr__cap_mim_m3_1 xcs 22.835 9.6 center w 22.21 l 22.21

# one well under the three pfets
rect nwell [expr {$x1 + 1.155}] $pbottom [expr {$x2 - 1.155}] [expr {$pbottom + 17.84}]

# supplies
set vddy 22.2
rect met1 -2.0 $vddy [expr {$x3 + 0.4}] [expr {$vddy + 0.6}]
rect met1 [expr {$x1 - 0.865}] 21.6 [expr {$x1 + 0.865}] $vddy
rect met1 [expr {$x2 - 0.865}] 21.6 [expr {$x2 + 0.865}] $vddy
rect met1 [expr {$x3 - 0.3}] 13.8 [expr {$x3 + 0.3}] $vddy
rect met1 -2.0 -3.6 25.2 -3.0
rect met1 [expr {$x1 - 0.765}] -3.0 [expr {$x1 + 0.765}] -2.6
rect met1 [expr {$x2 - 0.765}] -3.0 [expr {$x2 + 0.765}] -2.6
rect met1 [expr {$xc - 0.3}] -3.0 [expr {$xc + 0.3}] 0.4
rect met1 [expr {$x3 - 0.3}] -3.0 [expr {$x3 + 0.3}] -0.4
pin vdd met1 -2.0 $vddy -1.5 [expr {$vddy + 0.6}]
pin vss met1 -2.0 -3.6 -1.5 -3.0

# in: west strips to the west bus
via1 -1.75 17.0
rect met1 -1.9 16.8 [expr {$x1 - 0.2}] 17.2
via1 -1.75 1.2
rect met1 -1.9 1.0 [expr {$x1 - 0.1}] 1.4
rect met2 -2.0 0.985 -1.5 17.215
pin in met2 -2.0 8.0 -1.5 8.5

# mid: one strap per column and a crossing under the pfets
rect met1 [expr {$x1 + 0.105}] -1.8 [expr {$x1 + 0.58}] 0.1
rect met1 [expr {$x1 + 0.35}] -1.8 [expr {$x1 + 0.58}] 6.3
rect met1 [expr {$x2 - 0.58}] -1.8 [expr {$x2 - 0.105}] 0.1
rect met1 [expr {$x2 - 0.58}] -1.8 [expr {$x2 - 0.35}] 6.3
rect met1 [expr {$x1 + 0.35}] 5.9 [expr {$x2 - 0.35}] 6.3
rect met1 [expr {$xc + 0.105}] 1.0 [expr {$x2 - 0.35}] 1.3

# vref: clamp's west strip down to the cell's south edge in metal3
stack 1.2 1.15 1 3
rect met1 1.2 1.0 [expr {$xc - 0.105}] 1.3
rect met3 1.0 -4.4 1.4 1.15
pin vref met3 1.0 -4.4 1.4 -3.9

# hold: east strips and both dummies to Cs
set hx [expr {$x3 + 1.7}]
rect met1 [expr {$x2 + 0.2}] 8.3 [expr {$hx + 0.2}] 8.7
rect met1 [expr {$x2 + 0.1}] 1.0 [expr {$hx + 0.2}] 1.4
rect met1 [expr {$hx - 0.2}] 1.0 [expr {$hx + 0.2}] 8.7
stack $hx 4.6 1 4
rect met4 [expr {$hx - 0.3}] 4.1 [expr {$hx + 3.8}] 5.1
pin hold met4 [expr {$hx + 3.0}] 4.1 [expr {$hx + 4.0}] 5.1

# Cs bottom plate to vss
rect met3 24.2 -3.6 25.2 -1.0
stack 24.7 -3.3 1 3

# gates: smp on the lower line, smp_b on the upper line
set smpy 3.2
set smpby 3.85
rect met2 -1.2 [expr {$smpy - 0.15}] [expr {$x3 + 0.185}] [expr {$smpy + 0.15}]
rect met2 -1.2 [expr {$smpby - 0.15}] [expr {$x3 - 0.415}] [expr {$smpby + 0.15}]
foreach x [list $x1 $x2] {
    rect met1 [expr {$x - 0.155}] 2.01 [expr {$x + 0.155}] $smpy
    via1 $x $smpy
    rect met1 [expr {$x - 0.155}] $smpby [expr {$x + 0.155}] 5.1
    via1 $x $smpby
}
rect met1 [expr {$xc - 0.155}] 2.01 [expr {$xc + 0.155}] $smpby
via1 $xc $smpby
rect met1 [expr {$x3 - 0.155}] $smpy [expr {$x3 + 0.155}] 5.1
via1 $x3 $smpy
rect met1 [expr {$x3 - 0.155}] 2.0 [expr {$x3 + 0.155}] 2.75
rect met1 [expr {$x3 - 0.755}] 2.45 [expr {$x3 + 0.155}] 2.75
rect met1 [expr {$x3 - 0.755}] 2.45 [expr {$x3 - 0.445}] $smpby
via1 [expr {$x3 - 0.6}] $smpby
pin smp met2 -1.2 [expr {$smpy - 0.15}] -0.7 [expr {$smpy + 0.15}]
pin smp_b met2 -1.2 [expr {$smpby - 0.15}] -0.7 [expr {$smpby + 0.15}]

select top cell
writeall force
gds write wascol_sh.gds
quit -noprompt
