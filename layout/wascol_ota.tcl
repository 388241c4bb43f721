# Magic script for cell wascol_ota, run from build/layout

drc off
if {[file exists wascol_ota.mag]} {file delete wascol_ota.mag}
load wascol_ota -silent
cellname filepath wascol_ota .

# Coordinates are in um and converted to internal units (0.005 um) here.
proc um {v} {return "[expr {round($v * 200)}]i"}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Device placement and geometry

proc place {name model w l nf x y top bottom} {
    global dev
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc $top botc $bottom
    if {[string match nfet* $model]} {
        set inset 0.0
        set low [expr {$bottom ? 0.44 : 0.13}]
        set pad 0.275
        set half [expr {$l >= 0.5 ? $l / 2.0 - 0.02 : 0.145}]
    } else {
        set inset 0.18
        set low [expr {$bottom ? 0.5 : 0.31}]
        set pad 0.32
        set half [expr {$l / 2.0 - 0.02}]
    }
    set dev($name) [dict create x $x l $l nf $nf inset $inset half $half \
        bot [expr {$y + $low}] top [expr {$y + $low + $w}] pad $pad \
        width [expr {$nf * ($l + 0.29) + 0.29 + 2 * $inset}]]
}

proc geo {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc strip {name i} {
    return [expr {[geo $name x] + [geo $name inset] + 0.145 + $i * ([geo $name l] + 0.29)}]
}

proc finger {name j} {
    return [expr {[geo $name x] + [geo $name inset] + 0.29 + $j * ([geo $name l] + 0.29) + [geo $name l] / 2.0}]
}

proc padtop {name} {return [expr {[geo $name top] + [geo $name pad]}]}
proc padbottom {name} {return [expr {[geo $name bot] - [geo $name pad]}]}
proc right {name} {return [expr {[geo $name x] + [geo $name width]}]}

# Wiring primitives

proc via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.22}] [expr {$x + 0.13}] [expr {$y + 0.22}]
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.15}] [expr {$x + 0.22}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc vstrip {x y1 y2} {
    rect m1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# Gate bar over the pads of one or more devices, from x1 to x2
proc bar {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Track bookkeeping: every via on net at height y widens that track
proc hit {net y x} {
    global tracks
    set key "$net $y"
    if {[info exists tracks($key)]} {
        lassign $tracks($key) low high
        set tracks($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set tracks($key) [list $x $x]
    }
}

proc tap {net x y} {
    via $x $y
    hit $net $y $x
}

# Vias from each strip to the track of its net; nets without a track are skipped
proc wire {name nets map} {
    set i 0
    foreach net $nets {
        if {[dict exists $map $net]} {
            tap $net [strip $name $i] [dict get $map $net]
        }
        incr i
    }
}

# Strips of one net joined to a height (rail, tap strip or gate bar)
proc extend {name nets net y} {
    set i 0
    foreach n $nets {
        if {$n eq $net} {
            set x [strip $name $i]
            if {$y > [geo $name top]} {
                vstrip $x [geo $name top] $y
            } else {
                vstrip $x $y [geo $name bot]
            }
        }
        incr i
    }
}

proc ptap {x1 x2 y} {
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

proc ntap {x1 x2 y} {
    rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
}

# Metal1 to local interconnect on a tap strip
proc mcon {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Floorplan

set left 8.5
set width 62.3
set rightx [expr {$left + $width}]

# vertical metal1 lines in the side channels
set pitch 0.6
set k 0
foreach net {vss vdd vbp vcp vcn vcas vcna tail fold1} {
    set line($net) [expr {0.9 + $k * $pitch}]
    incr k
}
set k 0
foreach net {drain1 drain2 fold2 mirror out} {
    set line($net) [expr {$rightx + 0.9 + $k * $pitch}]
    incr k
}
set edge [expr {$rightx + 0.9 + 5 * $pitch + 0.4}]

set nfet nfet_01v8
set pfet pfet_01v8_lvt

# Row N3: tail and bias sinks, one device with ibias on the gate
set ndiff3 1.4
place bias $nfet 6.25 1 48 $left [expr {$ndiff3 - 0.13}] 1 0
set biasnets {}
foreach d {tail tail tail tail tail vbp tail tail tail vcp tail ibias ibias tail vcp tail tail tail vbp tail tail tail tail tail} {
    lappend biasnets vss $d
}
lappend biasnets vss
wire bias $biasnets {tail 2.3 vbp 3.9 vcp 5.5}
extend bias $biasnets vss 0.8
extend bias $biasnets ibias [padtop bias]
set y [padtop bias]
bar [expr {$left - 0.8}] [expr {[finger bias 47] + 0.48}] $y
tap ibias [expr {$left - 0.5}] $y
set pin(ibias) [list $y left]

# Row N2: input pair, 1D common centroid of single-finger units with dummies
set ndiff2 10.14
set unitpitch 1.2
set pairx [expr {$rightx - 2.0 - 18 * $unitpitch}]
set y2 [expr {$ndiff2 - 0.44}]
set inpy [expr {$y2 + 7.5 + 0.44 + 0.275 + 0.11}]
set inny [expr {$inpy + 0.6}]
set k 0
foreach unit {D A B B A B A A B A B B A B A A B D} {
    set name pair$k
    set x [expr {$pairx + $k * $unitpitch}]
    place $name $nfet 7.5 0.2 1 $x $y2 1 1
    set fx [finger $name 0]
    set ptop [padtop $name]
    set pbottom [padbottom $name]

    # the unused gate pad alone is under the metal1 minimum area
    if {$unit eq "D"} {
        rect m1 [expr {$fx - 0.145}] [expr {$ptop - 0.115}] [expr {$fx + 0.145}] [expr {$ptop + 0.24}]
    } else {
        rect m1 [expr {$fx - 0.145}] [expr {$pbottom - 0.24}] [expr {$fx + 0.145}] [expr {$pbottom + 0.115}]
    }
    switch $unit {
        A {
            wire $name {tail drain1} {tail 11.0 drain1 13.0}
            rect m1 [expr {$fx - 0.145}] [expr {$ptop - 0.115}] [expr {$fx + 0.145}] [expr {$inpy + 0.22}]
            tap inp $fx $inpy
        }
        B {
            wire $name {tail drain2} {tail 11.0 drain2 15.0}
            rect m1 [expr {$fx - 0.145}] [expr {$ptop - 0.115}] [expr {$fx + 0.145}] [expr {$inny + 0.22}]
            tap inn $fx $inny
        }
        D {
            # gate, source and drain shorted to the tap strip below
            rect m1 $x [expr {[padbottom $name] - 0.115}] [expr {$x + 0.78}] [expr {[geo $name bot] + 0.3}]
            rect m1 [expr {$x + 0.24}] 8.9 [expr {$x + 0.54}] [expr {[padbottom $name]}]
            mcon [expr {$x + 0.39}] 8.9
        }
    }
    incr k
}
set pin(inp) [list $inpy left]
set pin(inn) [list $inny right]

# Row N1: input cascodes XM1C/XM2C (ABBA), diode stack and XMNB
set ndtop1 26.43
place xmnb $nfet 3 1 1 $left [expr {$ndtop1 - 3 - 0.13}] 1 0
place xmd1 $nfet 5 1 2 [expr {[right xmnb] + 1.2}] [expr {$ndtop1 - 5 - 0.13}] 1 0
place xmd2 $nfet 5 1 2 [expr {[right xmd1] + 1.2}] [expr {$ndtop1 - 5 - 0.13}] 1 0
set map1 {fold1 22.4 drain1 21.2 vcas 24.5 vss 25.2 drain2 25.2 vcna 25.9 vcasd 25.9 fold2 25.9}
wire xmnb {vss vcna} $map1
wire xmd1 {vss vcasd vss} $map1
extend xmd1 {vss vcasd vss} vcasd [padtop xmd1]
bar [expr {[finger xmd1 0] - 0.48}] [expr {[finger xmd1 1] + 0.48}] [padtop xmd1]
wire xmd2 {vcasd vcas vcasd} $map1
extend xmd2 {vcasd vcas vcasd} vcas [padtop xmd2]
set y [padtop xmnb]
bar [expr {$left - 0.8}] [expr {[finger xmnb 0] + 0.48}] $y
tap vcn [expr {$left - 0.5}] $y

set cascx [expr {$pairx + 3.0}]
set k 0
foreach unit {A B B A} {
    set name casc$k
    place $name $nfet 6 0.3 2 [expr {$cascx + $k * 2.0}] [expr {$ndtop1 - 6 - 0.13}] 1 0
    if {$unit eq "A"} {
        wire $name {drain1 fold1 drain1} $map1
    } else {
        wire $name {drain2 fold2 drain2} $map1
    }
    incr k
}
bar [expr {[finger xmd2 0] - 0.48}] [expr {[finger casc3 1] + 0.145}] [padtop xmd2]

# Row N4: mirror XMN5/XMN6, cascodes XMN3/XMN4 (ABBA) and XMNC
set ndiff4 28.9
set map4 {vss 29.2 mirror 29.2 sink1 29.8 sink2 30.4 vcna 31.0 out 31.0}
set mirrorx [expr {$left + 20.0}]
place xmnc $nfet 2.5 0.5 4 [expr {$mirrorx - 4.7}] [expr {$ndiff4 - 0.13}] 1 0
set ncnets {vcna vcn vcna vcn vcna}
wire xmnc $ncnets $map4
extend xmnc $ncnets vcn [padtop xmnc]
place sinks $nfet 2.5 0.5 8 $mirrorx [expr {$ndiff4 - 0.44}] 0 1
set sinknets {vss sink1 vss sink2 vss sink2 vss sink1 vss}
wire sinks $sinknets $map4
set y [padbottom sinks]
set gapx [expr {[right sinks] + 0.7}]
bar [expr {[finger sinks 0] - 0.23}] [expr {$gapx + 0.13}] $y
tap mirror $gapx $y

set k 0
foreach unit {A B B A} {
    set name ncas$k
    place $name $nfet 2.5 0.5 2 [expr {[right sinks] + 1.4 + $k * 2.3}] [expr {$ndiff4 - 0.13}] 1 0
    if {$unit eq "A"} {
        wire $name {sink1 mirror sink1} $map4
    } else {
        wire $name {sink2 out sink2} $map4
    }
    incr k
}
set y [padtop xmnc]
bar [expr {$left - 0.8}] [expr {[finger ncas3 1] + 0.23}] $y
tap vcn [expr {$left - 0.5}] $y

# Row P2: XMPA, XMPC and the pfet cascodes XMP3/XMP4 (ABBA)
set pdiff2 34.3
set map2 {vcpa 34.8 out 34.8 fold1 35.5 fold2 36.2 mirror 36.9}
place xmpa $pfet 1 1.5 1 $left [expr {$pdiff2 - 0.31}] 1 0
wire xmpa {vdd vcpa} $map2
extend xmpa {vdd vcpa} vdd 33.3
mcon [strip xmpa 0] 33.3
place xmpc $pfet 3.5 0.7 4 [expr {[right xmpa] + 0.5}] [expr {$pdiff2 - 0.31}] 1 0
set pcnets {vcpa vcp vcpa vcp vcpa}
wire xmpc $pcnets $map2
set k 0
foreach unit {A B B A} {
    set name pcas$k
    place $name $pfet 3.5 0.7 2 [expr {$left + 26.0 + $k * 3.1}] [expr {$pdiff2 - 0.31}] 1 0
    if {$unit eq "A"} {
        wire $name {fold1 mirror fold1} $map2
    } else {
        wire $name {fold2 out fold2} $map2
    }
    incr k
}
set y [padtop xmpc]
extend xmpc $pcnets vcp $y
set fx [finger xmpa 0]
rect m1 [expr {$fx - 0.73}] [expr {[padtop xmpa] - 0.115}] [expr {$fx + 0.73}] [expr {$y + 0.115}]
bar [expr {$left - 0.8}] [expr {[finger pcas3 1] + 0.33}] $y
tap vcp [expr {$left - 0.5}] $y

# Row P1: top current sources, one device with vbp on the gate
set pdiff1 39.24
place tops $pfet 5 2 26 $left [expr {$pdiff1 - 0.5}] 0 1
set topnets {}
foreach d {fold1 fold2 fold1 fold2 fold2 vcn vbp vcas fold1 fold1 fold2 fold1 fold2} {
    lappend topnets vdd $d
}
lappend topnets vdd
wire tops $topnets {fold1 39.8 fold2 40.6 vcn 41.4 vcas 42.2}
set y [padbottom tops]
extend tops $topnets vbp $y
bar [expr {$left - 0.8}] [expr {[finger tops 25] + 0.98}] $y
tap vbp [expr {$left - 0.5}] $y

# Rails and taps

set railtop 45.5
extend tops $topnets vdd [expr {$railtop - 0.8}]
rect m1 0 [expr {$railtop - 0.8}] $edge $railtop
ntap 0.4 [expr {$edge - 0.4}] [expr {$railtop - 0.4}]
rect m1 0 0 $edge 0.8
ptap 0.4 [expr {$edge - 0.4}] 0.4
foreach x [list 1.5 [expr {$edge - 1.5}]] {
    foreach y {0.4 45.1} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}
for {set x 4.0} {$x < $edge - 2.0} {set x [expr {$x + 3.0}]} {
    foreach y {0.4 45.1} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

foreach y {8.9 19.6 27.6} {
    ptap [expr {$line(vss) - 0.3}] [expr {$rightx + 0.3}] $y
    mcon $line(vss) $y
    hit vss $y $line(vss)
}
ntap [expr {$line(vdd) - 0.3}] [expr {$rightx + 0.3}] 33.3
mcon $line(vdd) 33.3
hit vdd 33.3 $line(vdd)
rect nwell 0 32.6 $edge [expr {$railtop + 0.3}]

# out is brought to the right edge next to inn
set pin(out) [list 19.8 right]
hit out 19.8 $line(out)

# Tracks, channel lines and pins

foreach key [array names tracks] {
    lassign $key net y
    lassign $tracks($key) low high
    if {[info exists line($net)]} {
        set x $line($net)
        set low [expr {min($low, $x)}]
        set high [expr {max($high, $x)}]
        if {![info exists span($net)]} {
            set span($net) [list $y $y]
        }
        lassign $span($net) ylow yhigh
        set span($net) [list [expr {min($ylow, $y)}] [expr {max($yhigh, $y)}]]
        if {$y != 33.3 && !($net eq "vss" && ($y == 8.9 || $y == 19.6 || $y == 27.6))} {
            via $x $y
        }
    }
    if {[info exists pin($net)] && [lindex $pin($net) 0] == $y} {
        if {[lindex $pin($net) 1] eq "left"} {set low 0.22} else {set high [expr {$edge - 0.22}]}
    }
    if {$low != $high} {
        rect m2 [expr {$low - 0.22}] [expr {$y - 0.15}] [expr {$high + 0.22}] [expr {$y + 0.15}]
    }
}
set span(vss) [list 0.4 [lindex $span(vss) 1]]
set span(vdd) [list [lindex $span(vdd) 0] [expr {$railtop - 0.4}]]
foreach net [array names span] {
    lassign $span($net) ylow yhigh
    set x $line($net)
    rect m1 [expr {$x - 0.15}] [expr {$ylow - 0.22}] [expr {$x + 0.15}] [expr {$yhigh + 0.22}]
}

# Port patches and labels

set order 1
foreach net {inp inn out ibias} {
    lassign $pin($net) y side
    if {$side eq "left"} {set x1 0} else {set x1 [expr {$edge - 0.6}]}
    rect m2 $x1 [expr {$y - 0.3}] [expr {$x1 + 0.6}] [expr {$y + 0.3}]
    box [um $x1] [um [expr {$y - 0.3}]] [um [expr {$x1 + 0.6}]] [um [expr {$y + 0.3}]]
    label $net FreeSans 0.5 0 0 0 c metal2
    port make $order
    incr order
}
foreach {net y} [list vdd [expr {$railtop - 0.4}] vss 0.4] {
    box [um [expr {$edge / 2.0 - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {$edge / 2.0 + 0.3}]] [um [expr {$y + 0.3}]]
    label $net FreeSans 0.5 0 0 0 c metal1
    port make $order
    incr order
}

select top cell
save wascol_ota
gds write wascol_ota.gds
quit -noprompt
