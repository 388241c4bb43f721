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

# Devices placed with metal 0 keep their strips in local interconnect, and
# each tap on them gets its own contact.
proc place {name model w l nf x y top bottom {metal 1}} {
    global dev
    box [um $x] [um $y] [um $x] [um $y]
    set vias [expr {$metal ? 100 : 0}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc $top botc $bottom viasrc $vias viadrn $vias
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
    set dev($name) [dict create x $x l $l nf $nf inset $inset half $half metal $metal \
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
            set y [dict get $map $net]
            if {![geo $name metal] && $y > [geo $name bot] && $y < [geo $name top]} {
                mcon [strip $name $i] $y
            }
        }
        incr i
    }
}

# One strip extended to a height
proc stripto {name i y} {
    set x [strip $name $i]
    if {$y > [geo $name top]} {
        vstrip $x [geo $name top] $y
    } else {
        vstrip $x $y [geo $name bot]
    }
}

# Strips of one net joined to a height (rail, tap strip or gate bar)
proc extend {name nets net y} {
    set i 0
    foreach n $nets {
        if {$n eq $net} {
            stripto $name $i $y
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

proc line {x y1 y2} {
    rect m1 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

set nfet nfet_01v8
set pfet pfet_01v8_lvt

# Floorplan. Every pfet finger has the schematic's width, because the lvt
# model's current depends strongly on it. The fold, mirror and out nodes are
# joined by straight strips and short tracks, bias nets use the left channel.

set edge 74.6
set left 5.0
set ptop 40.4
set railtop [expr {$ptop + 1.9}]
set raily [expr {$ptop + 1.3}]
set pitch 0.6
set k 0
foreach net {vss vdd vbp vcn vcas} {
    set line($net) [expr {0.9 + $k * $pitch}]
    incr k
}
set line(vcp) [expr {$edge - 0.5}]

# XMP1/XMP2: one row of 5 um fingers, gate bar on top, drains down to the fold tracks
set fold1y [expr {$ptop - 4.2}]
set fold2y [expr {$ptop - 6.5}]
place tops $pfet 5 2 20 $left [expr {$ptop - 5 - 0.31}] 1 0 0
set topnets {}
foreach d {fold1 fold2 fold2 fold1 fold2 fold1 fold1 fold2 fold2 fold1} {
    lappend topnets vdd $d
}
lappend topnets vdd
wire tops $topnets [list fold1 $fold1y fold2 $fold2y]
# fold2 drains and the drain over XM1C are contacted at their lower ends
set low [expr {[geo tops bot] + 0.25}]
for {set i 1} {$i < 20} {incr i 2} {
    if {[lindex $topnets $i] eq "fold2" || $i == 19} {
        set x [strip tops $i]
        vstrip $x [expr {min($fold2y - 0.22, [geo tops bot])}] [expr {$i == 19 ? $fold1y : $low + 0.2}]
        mcon $x $low
    }
}

# sources straight up to the rail over the gate bar
for {set i 0} {$i <= 20} {incr i 2} {
    set x [strip tops $i]
    via $x [expr {$ptop - 0.5}]
    mcon $x [expr {$ptop - 0.5}]
    rect m2 [expr {$x - 0.2}] [expr {$ptop - 0.5}] [expr {$x + 0.2}] $raily
    via $x $raily
}
set y [padtop tops]
bar [expr {$left - 0.8}] [expr {[finger tops 19] + 0.98}] $y
tap vbp [expr {$left - 0.5}] $y

# Cascodes XMP3/XMP4, XMPC and XMPA at the right end of the row
place xmp3 $pfet 14 0.35 1 52.5 [expr {$ptop - 14 - 0.31}] 1 0
place xmp4 $pfet 14 0.35 1 54.7 [expr {$ptop - 14 - 0.31}] 1 0
place xmpc $pfet 14 0.35 1 57.4 [expr {$ptop - 14 - 0.31}] 1 0
tap fold1 [strip xmp3 0] $fold1y
tap fold2 [strip xmp4 1] $fold2y
stripto xmpc 1 [padtop xmpc]
set y [padtop xmp3]
bar [expr {[finger xmp3 0] - 0.33}] [expr {[strip xmpc 1] + 0.115}] $y
tap vcp [expr {([right xmp4] + [geo xmpc x]) / 2.0}] $y
hit vcp $y $line(vcp)

# XMPA sits under the rail with its gate pad tied to XMPC's drain
place xmpa $pfet 1 1.5 1 59.6 [expr {$ptop - 1 - 0.5}] 0 1
set y [padbottom xmpa]
rect m1 [expr {[strip xmpc 1] - 0.115}] [expr {$y - 0.115}] [expr {[finger xmpa 0] + 0.73}] [expr {$y + 0.115}]
stripto xmpa 1 [expr {$railtop - 1.0}]
tap vcpa [strip xmpc 0] [expr {$ptop - 0.5}]
tap vcpa [strip xmpa 0] [expr {$ptop - 0.5}]

# Bias sources XMPB/XMPN/XMPS below the left end of the row, in the same well
set biastop [expr {$ptop - 8.0}]
place biasp $pfet 5 1.72 6 $left [expr {$biastop - 5 - 0.31}] 1 0
set biaspnets {vdd vbp vdd vcn vdd vcas vdd}
wire biasp $biaspnets [list vdd [expr {$biastop - 4.4}] vcn [expr {$biastop - 2.9}] vcas [expr {$biastop - 1.4}]]
stripto biasp 1 [padtop biasp]
set y [padtop biasp]
bar [expr {$left - 0.8}] [expr {[finger biasp 5] + 0.98}] $y
tap vbp [expr {$left - 0.5}] $y

# N band under the row: cascodes XM1C/XM2C with drains up to the fold tracks
set ntop [expr {$ptop - 7.4}]
place casc1 $nfet 3 0.3 2 [expr {[strip tops 19] - 0.735}] [expr {$ntop - 3 - 0.44}] 0 1
place casc2 $nfet 3 0.3 2 [expr {[strip tops 17] - 0.735}] [expr {$ntop - 3 - 0.44}] 0 1
set drain1x 39.8
set drain2x 40.4
wire casc1 {drain1 fold1 drain1} [list drain1 [expr {$ntop - 1.0}]]
wire casc2 {drain2 fold2 drain2} [list drain2 [expr {$ntop - 2.0}]]
hit drain1 [expr {$ntop - 1.0}] $drain1x
hit drain2 [expr {$ntop - 2.0}] $drain2x
stripto casc1 1 [geo tops bot]
stripto casc2 1 [geo tops bot]
# the vcas track stays under the bias sources' tracks
set vcasy [expr {$ntop - 6.275}]
set y [padbottom casc1]
bar [expr {[finger casc2 0] - 0.145}] [expr {[finger casc1 1] + 0.145}] $y
set x [expr {([right casc2] + [geo casc1 x]) / 2.0}]
line $x [expr {$vcasy - 0.22}] $y
tap vcas $x $vcasy

# Diode stack, XMNC and XMNB
set vcny 15.225
place xmnb $nfet 3 1 1 22.0 [expr {$ntop - 3 - 0.44}] 0 1
place xmnc $nfet 10 0.5 1 24.4 [expr {$ntop - 10 - 0.44}] 0 1
place xmd1 $nfet 10 1 1 27.0 [expr {$ntop - 10 - 0.44}] 0 1
place xmd2 $nfet 10 1 1 29.4 [expr {$ntop - 10 - 0.44}] 0 1
set map [list vss [expr {$ntop - 0.9}] vcna [expr {$ntop - 1.6}] vcasd [expr {$ntop - 2.3}]]
wire xmnb {vss vcna} $map
wire xmnc {vcna vcn} $map
wire xmd1 {vss vcasd} $map
wire xmd2 {vcasd vcas} $map

# single-finger diodes: the bar reaches over to the drain strip
foreach name {xmnc xmd1 xmd2} {
    stripto $name 1 [padbottom $name]
    bar [expr {[finger $name 0] - [geo $name half]}] [expr {[strip $name 1] + 0.115}] [padbottom $name]
}
stripto xmnc 1 [expr {$vcny - 0.22}]
tap vcn [strip xmnc 1] $vcny
stripto xmd2 1 [expr {$vcasy - 0.22}]
tap vcas [strip xmd2 1] $vcasy
set fx [finger xmnb 0]
rect m1 [expr {$fx - 0.15}] [expr {$vcny - 0.22}] [expr {$fx + 0.15}] [padbottom xmnb]
tap vcn $fx $vcny

# Mirror XMN5/XMN6 and cascodes XMN3/XMN4, each drain straight under its pfet
set mtop [expr {$ptop - 14.9}]
place sinks $nfet 7 0.35 2 50.41 [expr {$mtop - 7 - 0.13}] 1 0
place xmn3 $nfet 10 0.5 1 [expr {[strip xmp3 1] - 0.935}] [expr {$mtop - 10 - 0.44}] 0 1
place xmn4 $nfet 10 0.5 1 [expr {[strip xmp4 0] - 0.145}] [expr {$mtop - 10 - 0.44}] 0 1
set map {sink1 20.0 sink2 21.0}
wire sinks {sink1 vss sink2} $map
wire xmn3 {sink1 mirror} $map
wire xmn4 {out sink2} $map
stripto xmn3 1 [geo xmp3 bot]
stripto xmn4 0 [geo xmp4 bot]
bar [expr {[finger sinks 0] - 0.23}] [expr {[strip xmn3 1] + 0.115}] [padtop sinks]
bar [expr {[finger xmn3 0] - 0.23}] [expr {[right xmn4] + 0.6}] $vcny
tap vcn [expr {[right xmn4] + 0.4}] $vcny
set outy 16.3
tap out [strip xmn4 0] $outy

# Input pair: ABBA BAAB BAAB ABBA units of two fingers, dummies at both ends
set pairw 6.5
set pairl 0.15
set pairbottom 4.9
set pairtop [expr {$pairbottom + $pairw}]
set inpy [expr {$pairtop + 0.385}]
set inny [expr {$inpy + 0.6}]
set inpby [expr {$pairbottom - 0.385}]
set innby [expr {$inpby - 0.6}]
set inpx 41.0
set count 0
set x 41.5
foreach unit {D A B B A B A A B B A A B A B B A D} {
    set name pair[incr count]
    if {$unit eq "D"} {
        place $name $nfet $pairw $pairl 1 $x [expr {$pairbottom - 0.44}] 1 1 0
        set fx [finger $name 0]
        set dx [expr {[right $name] - $x}]
        rect m1 [expr {$fx - 0.145}] [expr {[padtop $name] - 0.115}] [expr {$fx + 0.145}] [expr {[padtop $name] + 0.24}]
        rect m1 $x [expr {[padbottom $name] - 0.115}] [expr {$x + $dx}] [expr {$pairbottom + 0.5}]
        foreach i {0 1} {mcon [strip $name $i] [expr {$pairbottom + 0.3}]}
        rect m1 [expr {$x + $dx / 2.0 - 0.15}] 3.0 [expr {$x + $dx / 2.0 + 0.15}] [padbottom $name]
        mcon [expr {$x + $dx / 2.0}] 3.0
        set x [expr {$x + $dx + 0.6}]
        continue
    }
    place $name $nfet $pairw $pairl 2 $x [expr {$pairbottom - 0.44}] 1 1 0
    if {$unit eq "A"} {
        set gate inp
        set net drain1
        set high $inpy
        set low $inpby
    } else {
        set gate inn
        set net drain2
        set high $inny
        set low $innby
    }
    wire $name [list tail $net tail] [list tail 5.6 $net [expr {$unit eq "A" ? 7.9 : 10.2}]]
    set fx [finger $name 1]
    rect m1 [expr {$fx - 0.145}] [expr {[padtop $name] - 0.115}] [expr {$fx + 0.145}] [expr {$high + 0.22}]
    tap $gate $fx $high
    set fx [finger $name 0]
    rect m1 [expr {$fx - 0.145}] [expr {$low - 0.22}] [expr {$fx + 0.145}] [expr {[padbottom $name] + 0.115}]
    tap $gate $fx $low
    set x [expr {[right $name] + 0.6}]
}
set innx [expr {$x - 0.6 + 0.48}]
hit drain1 7.9 $drain1x
hit drain2 10.2 $drain2x
foreach {gate x} [list inp $inpx inn $innx] {
    set high [expr {$gate eq "inp" ? $inpy : $inny}]
    set low [expr {$gate eq "inp" ? $inpby : $innby}]
    tap $gate $x $high
    tap $gate $x $low
    line $x [expr {$low - 0.22}] [expr {$high + 0.22}]
}
foreach {net x top bottom} [list drain1 $drain1x [expr {$ntop - 1.0}] 7.9 drain2 $drain2x [expr {$ntop - 2.0}] 10.2] {
    via $x $top
    via $x $bottom
    line $x [expr {$bottom - 0.22}] [expr {$top + 0.22}]
}

# Tail and bias sinks: one device with ibias on the gate
place bias $nfet 12.5 1 22 $left 1.27 1 0
set biasnets {}
foreach d {tail tail tail vbp tail ibias tail vcp tail tail tail} {
    lappend biasnets vss $d
}
lappend biasnets vss
wire bias $biasnets {vcp 2.0 tail 5.6 vbp 9.0}
extend bias $biasnets vss 0.8
extend bias $biasnets ibias [padtop bias]
set y [padtop bias]
bar [expr {$left - 0.8}] [expr {[finger bias 21] + 0.48}] $y
tap ibias [expr {$left - 0.5}] $y

# Rails, taps and wells

rect m1 0 [expr {$railtop - 1.0}] $edge [expr {$railtop - 0.2}]
ntap 0.4 [expr {$edge - 0.4}] $raily
rect m1 0 0 $edge 0.8
ptap 0.4 [expr {$edge - 0.4}] 0.4
for {set x 1.2} {$x < $edge - 0.5} {set x [expr {$x + 2.5}]} {
    foreach y [list 0.4 $raily] {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

ptap [expr {$line(vss) - 0.3}] 37.0 16.0
mcon $line(vss) 16.0
hit vss 16.0 $line(vss)
set tapx [expr {$edge - 1.1}]
ptap 39.5 [expr {$tapx + 0.5}] 14.2
ptap 40.5 [expr {$tapx + 0.5}] 3.0
foreach y {3.0 14.2} {mcon $tapx $y}
line $tapx 0.4 14.35
stripto sinks 1 14.2
mcon [strip sinks 1] 14.2

# substrate tap along the top of the cascode row
set y [expr {$ntop + 0.65}]
ptap 21.0 50.2 $y
stripto xmnb 0 $y
mcon [strip xmnb 0] $y

ntap [expr {$line(vdd) - 0.3}] 19.5 26.7
mcon $line(vdd) 26.7
hit vdd 26.7 $line(vdd)

# well tap beside the cascodes, tied up to the rail
ntap 59.7 62.6 29.0
mcon 62.35 29.0
line 62.35 28.85 [expr {$railtop - 0.6}]

rect nwell 0 [expr {$ptop - 5.4}] $edge $railtop
rect nwell 52.0 [expr {$ptop - 14.4}] $edge [expr {$ptop - 5.4}]
rect nwell 0 26.2 20.0 [expr {$ptop - 5.4}]

# Pins: ibias and inp on the left, inn and out on the right
set pin(ibias) [list [padtop bias] left]
set pin(inp) [list $inpy left]
set pin(inn) [list $inny right]
set pin(out) [list $outy right]

# Tracks and channel lines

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
        if {!($net eq "vss" && $y == 16.0) && !($net eq "vdd" && $y == 26.7)} {
            via $x $y
        }
    }
    if {[info exists pin($net)] && [lindex $pin($net) 0] == $y} {
        if {[lindex $pin($net) 1] eq "left"} {set low 0.22} else {set high [expr {$edge - 0.22}]}
    }
    # the fold tracks are kept narrow for the fold pole
    set half [expr {$net in {fold1 fold2} ? 0.1 : 0.15}]
    if {$low != $high} {
        rect m2 [expr {$low - 0.22}] [expr {$y - $half}] [expr {$high + 0.22}] [expr {$y + $half}]
    }
}
set span(vss) [list 0.4 [lindex $span(vss) 1]]
set span(vdd) [list [lindex $span(vdd) 0] $raily]
foreach net [array names span] {
    lassign $span($net) ylow yhigh
    line $line($net) [expr {$ylow - 0.22}] [expr {$yhigh + 0.22}]
}

# Port patches and labels

set order 1
foreach net {inp inn out ibias} {
    lassign $pin($net) y side
    if {$side eq "left"} {set x1 0} else {set x1 [expr {$edge - 0.6}]}
    rect m2 $x1 [expr {$y - 0.3}] [expr {$x1 + 0.6}] [expr {$y + 0.3}]
    label $net FreeSans 0.5 0 0 0 c metal2
    port make $order
    incr order
}
foreach {net y} [list vdd $raily vss 0.4] {
    box [um [expr {$edge / 2.0 - 0.3}]] [um [expr {$y - 0.3}]] [um [expr {$edge / 2.0 + 0.3}]] [um [expr {$y + 0.3}]]
    label $net FreeSans 0.5 0 0 0 c metal1
    port make $order
    incr order
}

select top cell
save wascol_ota
gds write wascol_ota.gds
quit -noprompt
