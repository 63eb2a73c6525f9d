# sardriverbuffer layout: the macro, the drawn sardrv_core as a subcell with INN tied to OUT, supply straps
# and six pins on metal5 at its left edge. Runs after layout/sardrv_core.tcl (make layout), in build/layout.
#
# The core has no metal5, so metal5 over it is free. Each port that a pin takes drops a via stack at the
# core's label of that port (via4 on a metal4 spine, or via3 and via4 on a metal3 track), and each pin is
# one straight metal5 wire from its stack to the cell's edge. The core's script decides where its port
# labels go; this one reads them, the core's size from its bounding box and its metal from Magic's LEF of
# the core (sardrv_core.lef, written here), and stops with an error where a label is missing, a stack's
# metal4 pad does not clear the core's other metal4, or two wires come too close.

# Pins in the order of cells/sardriverbuffer.spice: name, metal5 width (um), class, use, then the wire: the
# core port at whose stack it starts, its direction (to the edge that way), and the core ports whose
# stacks it runs over and so joins.
# Supply straps: 3.0 um of metal5. SkyWater gives no electromigration rule for sky130; the estimated rule
# of thumb in open_pdks' sky130 layer table (layer resistances and capacitances, electromigration rules)
# is 0.65 mA/um on metal1 and metal2, 1.5 mA/um on metal3 and metal4, 2.3 mA/um on metal5. 3.0 um of
# metal5 carries 6.9 mA: the few mA at wake, and 23 times the 0.3 mA active; at 29 mohm a square it
# drops 3 uV an um of strap at 0.3 mA. From its via stack the current runs in the core's own metal3
# tracks and metal4 spines (0.5 and 0.6 um: 0.75 and 0.9 mA by the same rule).
#   pin   width class  use    from   run   over
set pins {
    VDD   3.0  inout  power  VDD    west  {}
    VSS   3.0  inout  ground VSS    west  {}
    IN    1.6  input  analog INP    west  {}
    OUT   1.6  output analog OUT    west  {INN}
    PD    1.6  input  signal PD     west  {}
    IBIAS 1.6  input  analog IBIAS  west  {}
}
# INN's stack sits on OUT's wire a few um from OUT's stack: that stretch of the wire is the tie.
set margin 2.0
set grid 0.5

set here [file dirname [file normalize [info script]]]
cd [file join [file dirname $here] build layout]
file delete -force sardriverbuffer.mag sardriverbuffer.gds sardriverbuffer.lef

snap internal
proc i {x} { return [expr {int(round($x * 200.0))}] }
proc um {x} { return [format %.3f [expr {$x / 200.0}]] }
proc square {x y h} { return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]] }
# edge-to-edge distance, at least the larger of the x and y gaps; negative where they overlap
proc gap {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [expr {max($b1 - $a3, $a1 - $b3, $b2 - $a4, $a2 - $b4)}]
}
proc inside {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [expr {$a1 >= $b1 && $a2 >= $b2 && $a3 <= $b3 && $a4 <= $b4}]
}
proc rect {layer r} { box values {*}$r; paint $layer }

# the core: size from its bounding box, ports from its labels, metal from its LEF
load sardrv_core
select top cell
lassign [box values] cx1 cy1 cx2 cy2
set core_ports {}
for {set p [port first]} {$p <= [port last]} {incr p} {
    if {![catch {port $p name} name] && $name ne ""} { lappend core_ports $name }
}
set taken {}
foreach {pin w cls use from run over} $pins {
    foreach port [concat $from $over] {
        if {$port in $taken} { error "$pin: the core's port $port is taken by another stack too" }
        lappend taken $port
        if {$port ni $core_ports} { error "the core has no port $port (its ports: $core_ports)" }
        select top cell
        findlabel $port
        set r [box values]
        select clear
        select area labels
        set found [lmap l [lindex [what -list] 1] {
            if {[lindex $l 0] ne $port || [lindex $l 2] ne ""} continue
            set l
        }]
        if {[llength $found] != 1} { error "the core has no single label $port ([llength $found] found)" }
        set layer [lindex $found 0 1]
        if {$layer ni {metal3 metal4}} { error "the label $port is on $layer, not on metal3 or metal4" }
        lassign $r x1 y1 x2 y2
        set label($port) [list $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
}
lef write sardrv_core.lef
set f [open sardrv_core.lef]
set net ""
set layer ""
set metal {}
foreach line [split [read $f] \n] {
    if {[regexp {^\s*PIN (\S+)} $line -> net]} { continue }
    if {[regexp {^\s*OBS} $line]} { set net "" }
    regexp {^\s*LAYER (\S+)} $line -> layer
    if {[regexp {^\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $line -> x1 y1 x2 y2]} {
        if {$layer in {met3 met4}} { lappend metal [list $layer $net [list [i $x1] [i $y1] [i $x2] [i $y2]]] }
    }
}
close $f
if {[llength [lsearch -all -index 0 $metal met4]] == 0} { error "no metal4 in sardrv_core.lef" }

# the macro: the core at (margin, margin), the size rounded up to the grid
set g [i $grid]
set mg [i $margin]
set W [expr {(($cx2 - $cx1 + 2 * $mg + $g - 1) / $g) * $g}]
set H [expr {(($cy2 - $cy1 + 2 * $mg + $g - 1) / $g) * $g}]
set dx [expr {$mg - $cx1}]
set dy [expr {$mg - $cy1}]
proc shift {r} {
    global dx dy
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
set metal [lmap e $metal {list [lindex $e 0] [lindex $e 1] [shift [lindex $e 2]]}]

# Via stacks: via4 with its 1.18 um metal4 pad at each label, and on metal3 a via3 with a 0.5 um metal3
# pad under it. A pad may overlap its own port's metal; it keeps its spacing to every other net's:
# metal3 0.3 um (met3.2), metal4 0.3 um (met4.2) or 0.4 um from metal4 wider than 3 um (met4.5b).
set pad4 [i 0.59]
set pad3 [i 0.25]
proc space {layer r} {
    lassign $r x1 y1 x2 y2
    if {$layer eq "met4" && min($x2 - $x1, $y2 - $y1) > [i 3.0]} { return [i 0.4] }
    return [i 0.3]
}
set stacks {}
foreach {pin w cls use from run over} $pins {
    foreach port [concat $from $over] {
        lassign $label($port) layer x y
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
        set pads [list met4 [square $x $y $pad4]]
        if {$layer eq "metal3"} { lappend pads met3 [square $x $y $pad3] }
        foreach {pl pr} $pads {
            foreach e $metal {
                lassign $e ml mnet mr
                if {$ml ne $pl || $mnet eq $port} { continue }
                if {[gap $pr $mr] < [space $ml $mr]} {
                    error "$pin: the via stack at $port's label ([um $x], [um $y]) is [um [gap $pr $mr]] um from\
                           [expr {$mnet eq "" ? "other" : $mnet}] $ml at [lmap v $mr {um $v}]"
                }
            }
        }
        foreach s $stacks {
            lassign $s p2 x2 y2
            set d [gap [square $x $y $pad4] [square $x2 $y2 $pad4]]
            if {$d < [i 0.3]} { error "the via stacks of $port and $p2 are [um $d] um apart" }
        }
        lappend stacks [list $port $x $y $layer]
        set at($port) [list $x $y]
    }
}

# Wires: from the first stack to the edge in the wire's direction, covering the stack by 0.71 um, the
# via4's 0.8 um cut and its 0.31 um metal5 enclosure (met5.3); 1.6 um apart (met5.2).
set enc [i 0.71]
set wires {}
foreach {pin w cls use from run over} $pins {
    set h [i [expr {$w / 2.0}]]
    if {$h < $enc} { error "$pin: a $w um wire does not enclose a via4" }
    lassign $at($from) x y
    switch $run {
        west  { set r [list 0 [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]] }
        east  { set r [list [expr {$x - $h}] [expr {$y - $h}] $W [expr {$y + $h}]] }
        south { set r [list [expr {$x - $h}] 0 [expr {$x + $h}] [expr {$y + $h}]] }
        north { set r [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] $H] }
        default { error "$pin: no direction $run" }
    }
    if {![inside $r [list 0 0 $W $H]]} { error "$pin: its wire leaves the cell" }
    foreach port $over {
        lassign $at($port) px py
        if {![inside [square $px $py $enc] $r]} { error "$pin: $port's via stack is not under its wire" }
    }
    foreach e $wires {
        lassign $e p2 r2
        if {[gap $r $r2] < [i 1.6]} { error "the wires of $pin and $p2 are [um [gap $r $r2]] um apart" }
    }
    lappend wires [list $pin $r]
    set wire($pin) $r
}

# drawing: the core, metal5 as the macro's own (a blockage over the whole cell, which the LEF writes as an
# obstruction and the GDS as the kit's metal5 fill drop, cmm5.waffleDrop, 117/4), the stacks, the wires
load sardriverbuffer
box values $mg $mg $mg $mg
getcell sardrv_core
identify xcore
select cell xcore
lassign [box values] ix1 iy1
if {$ix1 != $mg || $iy1 != $mg} { error "core placed at $ix1 $iy1, not at the margin" }
box values 0 0 $W $H
tech unlock obsm5
paint obsm5
foreach s $stacks {
    lassign $s port x y layer
    if {$layer eq "metal3"} {
        rect m3 [square $x $y $pad3]
        rect via3 [square $x $y [i 0.16]]
    }
    rect via4 [square $x $y $pad4]
    puts "stack $port: [expr {$layer eq "metal3" ? "via3 and via4 on metal3" : "via4 on metal4"}] at\
          ([um $x], [um $y])"
}

# pins: each wire, and its label at the edge, in the schematic's order
set index 0
foreach {pin w cls use from run over} $pins {
    set r $wire($pin)
    rect m5 $r
    lassign $r x1 y1 x2 y2
    set h [i [expr {$w / 2.0}]]
    switch $run {
        west  { set p [list $x1 $y1 [expr {$x1 + 2 * $h}] $y2]; set side left }
        east  { set p [list [expr {$x2 - 2 * $h}] $y1 $x2 $y2]; set side right }
        south { set p [list $x1 $y1 $x2 [expr {$y1 + 2 * $h}]]; set side bottom }
        north { set p [list $x1 [expr {$y2 - 2 * $h}] $x2 $y2]; set side top }
    }
    box values {*}$p
    label $pin c metal5
    port make [incr index]
    port class $cls
    port use $use
    puts "pin $pin: $side, metal5 [lmap v $r {um $v}], from $from's stack[expr {$over eq {} ? "" : " over $over's"}]"
}

property FIXED_BBOX "0 0 $W $H"
puts "sardriverbuffer: [um $W] x [um $H] um, core [um [expr {$cx2 - $cx1}]] x [um [expr {$cy2 - $cy1}]] um at ([um $mg], [um $mg])"
save sardriverbuffer
gds write sardriverbuffer.gds
lef write sardriverbuffer.lef -hide
quit -noprompt
