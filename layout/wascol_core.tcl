# Column core: charge amplifier, Ca, reset switch and sample-and-hold
file delete -force wascol_core.mag
foreach cell {wascol_ota wascol_ca wascol_rstsw wascol_sh} {
    gds read $cell.gds
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer order x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $order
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

# subcell with its own origin at (x, y)
proc place {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    select clear
}

# amplifier pins and rails, read from its labels (centre x, centre y in um)
load wascol_ota
select top cell
set ota [box values]
select area labels
set texts [setlabel text]
set boxes [setlabel box]
select clear
foreach name {inp inn out ibias vdd vss} {
    set index [lsearch -exact $texts $name]
    if {$index < 0} {error "wascol_ota has no label $name"}
    lassign [lindex $boxes $index] x1 y1 x2 y2
    set pinx($name) [expr {($x1 + $x2) / 400.0}]
    set piny($name) [expr {($y1 + $y2) / 400.0}]
}
set edge [expr {[lindex $ota 2] / 200.0}]

# Floorplan: amplifier west, Ca over the reset switch, S&H and Cs east.
# Ca's bottom plate starts 0.8 um under the amplifier's out pin, so the out
# strap runs in the plate's shadow. The via2 onto the plate sits on a tab
# below it, because a via2 must keep 0.1 um clear of capm.
load wascol_core -silent
place wascol_ota xota 0 0
set yout $piny(out)
set yinn $piny(inn)
set cax [expr {$edge + 12.16}]
set cay [expr {$yout + 7.23}]
place wascol_ca xca $cax $cay
set rx [expr {$edge + 2.5}]
set ry [expr {$yout - 7.3}]
place wascol_rstsw xrstsw $rx $ry
set sx [expr {$edge + 24.4}]
set sy [expr {$piny(vss) + 4.0}]
place wascol_sh xsh $sx $sy

# cell extents (um) for the straps that meet their edges
select cell xca
set caright [expr {[lindex [box values] 2] / 200.0}]
select cell xsh
set width [expr {[lindex [box values] 2] / 200.0 + 0.03}]
select clear

# rails continue the amplifier's
set vddy $piny(vdd)
set vssy $piny(vss)
rect met1 [expr {$edge - 1.0}] [expr {$vddy - 0.4}] $width [expr {$vddy + 0.4}]
rect met1 [expr {$edge - 1.0}] [expr {$vssy - 0.4}] $width [expr {$vssy + 0.4}]

# amp_out: amplifier out, Ca bottom plate, switch b, S&H in
set bx [expr {$rx + 4.35}]
rect met2 [expr {$edge - 0.6}] [expr {$yout - 0.25}] [expr {$bx + 0.25}] [expr {$yout + 0.25}]
rect met2 [expr {$bx - 0.25}] [expr {$ry - 3.75}] [expr {$bx + 0.25}] [expr {$yout + 0.25}]
stack $bx [expr {$yout - 1.2}] 2 3
rect met3 [expr {$bx - 0.3}] [expr {$yout - 1.2}] [expr {$bx + 0.3}] [expr {$yout - 0.7}]
set inx [expr {$sx - 1.75}]
rect met3 [expr {$caright - 0.16}] [expr {$sy + 17.6}] [expr {$inx + 0.3}] [expr {$sy + 18.6}]
rect met2 [expr {$sx - 2.0}] [expr {$sy + 16.0}] [expr {$sx - 1.5}] [expr {$sy + 18.6}]
stack $inx [expr {$sy + 18.1}] 2 3

# reset switch and S&H supplies
set vx [expr {$cax + 9.5}]
rect met1 [expr {$rx - 0.25}] [expr {$ry + 5.4}] [expr {$vx + 0.4}] [expr {$ry + 5.9}]
rect met1 $vx [expr {$ry + 5.4}] [expr {$vx + 0.4}] [expr {$sy + 22.8}]
rect met1 $vx [expr {$sy + 22.2}] [expr {$sx - 1.9}] [expr {$sy + 22.8}]
rect met1 [expr {$sx + 2.3}] [expr {$sy + 22.2}] [expr {$sx + 2.9}] [expr {$vddy + 0.4}]
rect met1 [expr {$rx + 3.6}] [expr {$vssy - 0.4}] [expr {$rx + 3.98}] [expr {$ry - 4.0}]

# vref from the amplifier's inp to the S&H clamp, in metal3 over the vss rail
stack $pinx(inp) $piny(inp) 2 3
rect met3 [expr {$pinx(inp) - 0.25}] 0.05 [expr {$pinx(inp) + 0.25}] $piny(inp)
rect met3 [expr {$pinx(inp) - 0.25}] 0.05 [expr {$sx + 1.4}] 0.55

# vg_sw strap toward the inn and vg ports
rect met2 [expr {$rx - 1.6}] [expr {$ry + 1.25}] [expr {$rx - 1.1}] [expr {$yinn - 0.9}]

# ports, in the schematic's order
pin vg met4 1 [expr {$edge + 4.0}] [expr {$yout - 0.3}] [expr {$edge + 5.0}] [expr {$yout + 0.7}]
pin inn met2 2 [expr {$edge - 0.6}] [expr {$yinn - 0.25}] [expr {$edge + 0.4}] [expr {$yinn + 0.25}]
pin vg_sw met2 3 [expr {$rx - 1.6}] [expr {$yinn - 1.4}] [expr {$rx - 1.1}] [expr {$yinn - 0.9}]
pin amp_out met3 4 [expr {$cax + 9.3}] [expr {$sy + 17.85}] [expr {$cax + 9.8}] [expr {$sy + 18.35}]
pin hold met4 5 [expr {$sx + 12.2}] [expr {$sy + 4.1}] [expr {$sx + 13.2}] [expr {$sy + 5.1}]
pin vref met2 6 [expr {$pinx(inp) - 0.3}] [expr {$piny(inp) - 0.3}] [expr {$pinx(inp) + 0.3}] [expr {$piny(inp) + 0.3}]
pin ibias met2 7 [expr {$pinx(ibias) - 0.3}] [expr {$piny(ibias) - 0.3}] [expr {$pinx(ibias) + 0.3}] [expr {$piny(ibias) + 0.3}]
pin amp_rst met1 8 [expr {$rx + 2.75}] [expr {$ry - 7.5}] [expr {$rx + 3.25}] [expr {$ry - 7.0}]
pin amp_rst_b met1 9 [expr {$rx - 0.25}] [expr {$ry - 7.5}] [expr {$rx + 0.25}] [expr {$ry - 7.0}]
pin sample met2 10 [expr {$sx - 1.2}] [expr {$sy + 3.05}] [expr {$sx - 0.7}] [expr {$sy + 3.35}]
pin sample_b met2 11 [expr {$sx - 1.2}] [expr {$sy + 3.7}] [expr {$sx - 0.7}] [expr {$sy + 4.0}]
pin vdd met1 12 [expr {$width - 1.0}] [expr {$vddy - 0.4}] $width [expr {$vddy + 0.4}]
pin vss met1 13 [expr {$width - 1.0}] [expr {$vssy - 0.4}] $width [expr {$vssy + 0.4}]

select top cell
save wascol_core
gds write wascol_core.gds
quit -noprompt
