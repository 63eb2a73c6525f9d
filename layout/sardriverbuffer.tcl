# sardriverbuffer layout: the macro, the drawn sardrv_core as a subcell with INN tied to OUT, supply straps
# and six pins on metal5. Runs after layout/sardrv_core.tcl (make layout), in build/layout.
#
# Everything about the core is read from it: its size and its ports (names and order) from its labels, and
# its ports' metal3 and metal4 from Magic's LEF of the core (sardrv_core.lef, written here). The core has
# no metal5, so metal5 over it is free: each port drops a via stack (via3 from a metal3 track, via4 from
# metal4) where its metal3 or metal4 has room, and a metal5 wire runs from it to the cell's edge, found on a
# 0.5 um grid by a breadth-first search from every such place; INN's wire ends on OUT's metal.

# Macro pins in the order of cells/sardriverbuffer.spice: name, metal5 width (um), core ports, class, use.
# Supply straps: 3.0 um of metal5. SkyWater gives no electromigration rule for sky130; the estimated rule
# of thumb in open_pdks' sky130 layer table (layer resistances and capacitances, electromigration rules)
# is 0.65 mA/um on metal1 and metal2, 1.5 mA/um on metal3 and metal4, 2.3 mA/um on metal5. 3.0 um of
# metal5 carries 6.9 mA: the few mA at wake, and 23 times the 0.3 mA active; at 29 mohm a square it
# drops 3 uV an um of strap at 0.3 mA. From its via stacks the current runs in the core's own metal3
# tracks and metal4 spines (0.5 and 0.6 um: 0.75 and 0.9 mA by the same rule).
set nets {
    VDD   3.0 {VDD}     inout  power
    VSS   3.0 {VSS}     inout  ground
    IN    1.6 {INP}     input  analog
    OUT   1.6 {OUT INN} output analog
    PD    1.6 {PD}      input  signal
    IBIAS 1.6 {IBIAS}   input  analog
}
# routing order: supplies first, then OUT with INN, then the inputs
set order {VDD VSS OUT IN PD IBIAS}
set margin 2.0
set grid 0.5
set m5_space 1.6

set here [file dirname [file normalize [info script]]]
cd [file join [file dirname $here] build layout]
file delete -force sardriverbuffer.mag sardriverbuffer.gds sardriverbuffer.lef

snap internal
proc i {x} { return [expr {int(round($x * 200.0))}] }
proc um {x} { return [format %.3f [expr {$x / 200.0}]] }

# the core: size and ports from its labels, metal from its LEF
load sardrv_core
select top cell
lassign [box values] cx1 cy1 cx2 cy2
set core_ports {}
for {set p [port first]} {$p <= [port last]} {incr p} {
    if {![catch {port $p name} name] && $name ne ""} { lappend core_ports $name }
}
foreach {net w ports cls use} $nets {
    foreach p $ports { if {$p ni $core_ports} { error "the core has no port $p (its ports: $core_ports)" } }
}
lef write sardrv_core.lef
set f [open sardrv_core.lef]
set pin ""
set layer ""
set m4 {}
set hosts {}
foreach line [split [read $f] \n] {
    if {[regexp {^\s*PIN (\S+)} $line -> pin]} { continue }
    if {[regexp {^\s*OBS} $line]} { set pin "" }
    regexp {^\s*LAYER (\S+)} $line -> layer
    if {[regexp {^\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $line -> x1 y1 x2 y2]} {
        set r [list [i $x1] [i $y1] [i $x2] [i $y2]]
        if {$layer eq "met4"} { lappend m4 [list $pin $r] }
        if {$pin ne "" && $layer in {met3 met4}} { lappend hosts [list $pin $layer $r] }
    }
}
close $f
if {[llength $hosts] == 0} { error "no port metal in sardrv_core.lef" }

# the macro: the core at (margin, margin), the size rounded up to the routing grid
set g [i $grid]
set mg [i $margin]
set W [expr {(($cx2 - $cx1 + 2 * $mg + $g - 1) / $g) * $g}]
set H [expr {(($cy2 - $cy1 + 2 * $mg + $g - 1) / $g) * $g}]
set dx [expr {$mg - $cx1}]
set dy [expr {$mg - $cy1}]
load sardriverbuffer
box values $mg $mg $mg $mg
getcell sardrv_core
identify xcore
select cell xcore
lassign [box values] ix1 iy1
if {$ix1 != $mg || $iy1 != $mg} { error "core placed at $ix1 $iy1, not at the margin" }
# metal5 is the macro's own: a blockage over the whole cell, which the LEF writes as an obstruction and
# the GDS as the kit's metal5 fill drop (cmm5.waffleDrop, 117/4)
box values 0 0 $W $H
tech unlock obsm5
paint obsm5
proc shift {r} {
    global dx dy
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
set m4 [lmap e $m4 {list [lindex $e 0] [shift [lindex $e 1]]}]

proc rect {layer r} { box values {*}$r; paint $layer }
proc square {x y h} { return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]] }
proc hull {a b} {
    return [list [expr {min([lindex $a 0], [lindex $b 0])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
                 [expr {max([lindex $a 2], [lindex $b 2])}] [expr {max([lindex $a 3], [lindex $b 3])}]]
}
# edge-to-edge distance, at least the larger of the x and y gaps; negative where they overlap
proc gap {a b} {
    lassign $a a1 a2 a3 a4
    lassign $b b1 b2 b3 b4
    return [expr {max($b1 - $a3, $a1 - $b3, $b2 - $a4, $a2 - $b4)}]
}
# metal4 spacing: 0.3 um (met4.2), 0.4 um from metal4 wider than 3 um (met4.5b)
proc m4_space {r} {
    lassign $r x1 y1 x2 y2
    return [expr {min($x2 - $x1, $y2 - $y1) > [i 3.0] ? [i 0.4] : [i 0.3]}]
}

# Via stack places: every 0.25 um along the centre line of each port's metal3 tracks and metal4 spines
# (0.6 um wide or less), where the via4's 1.18 um metal4 pad keeps its spacing to the core's metal4
# (a pad on a spine may overlap its own spine; one on a track must clear all metal4)
set pad4 [i 0.59]
foreach h $hosts {
    lassign $h port layer r
    lassign [shift $r] x1 y1 x2 y2
    if {min($x2 - $x1, $y2 - $y1) > [i 0.6]} { continue }
    set vertical [expr {$y2 - $y1 > $x2 - $x1}]
    set a [expr {$vertical ? $y1 : $x1}]
    set b [expr {$vertical ? $y2 : $x2}]
    set c [expr {$vertical ? ($x1 + $x2) / 2 : ($y1 + $y2) / 2}]
    for {set t [expr {$a + [i 0.3]}]} {$t <= $b - [i 0.3]} {incr t [i 0.25]} {
        set x [expr {$vertical ? $c : $t}]
        set y [expr {$vertical ? $t : $c}]
        set pad [square $x $y $pad4]
        set ok 1
        foreach e $m4 {
            lassign $e net q
            set d [gap $pad $q]
            if {$d < [m4_space $q] && !($layer eq "met4" && $net eq $port && $d < 0)} { set ok 0; break }
        }
        if {$ok} { lappend sites($port) [list $x $y $layer] }
    }
}

# what has been drawn: metal5 and the via stacks' metal4 pads, each with its macro net
set m5 {}
set stacks {}
proc stack {net x y layer} {
    global stacks pad4
    if {$layer eq "met3"} {
        rect m3 [square $x $y [i 0.25]]
        rect via3 [square $x $y [i 0.16]]
    }
    rect m4 [square $x $y $pad4]
    rect via4 [square $x $y $pad4]
    lappend stacks [list $net [square $x $y $pad4]]
}
proc stack_fits {net x y {merge 1}} {
    global stacks pad4
    set pad [square $x $y $pad4]
    foreach e $stacks {
        lassign $e n q
        set d [gap $pad $q]
        if {$d < [i 0.42] && !($merge && $n eq $net && $d < 0)} { return 0 }
    }
    return 1
}
proc m5_fits {net r} {
    global m5 m5_space
    foreach e $m5 {
        lassign $e n q
        if {$n ne $net && [gap $r $q] < [i $m5_space]} { return 0 }
    }
    return 1
}

# one wire of net (half width h) from any place of port to the cell's edge, or to the net's own metal5
# and the places of its other ports (but those in skip); returns the grid path, its first and its last place
proc route {net h port others {skip {}}} {
    global m5 sites g W H m5_space
    set nx [expr {$W / $g + 1}]
    set ny [expr {$H / $g + 1}]
    set n [expr {$nx * $ny}]
    set free [lrepeat $n 1]
    set goal [lrepeat $n 0]
    set dist [lrepeat $n -1]
    set e [expr {$h + [i $m5_space]}]
    set has_pin 0
    foreach m $m5 {
        lassign $m mnet r
        lassign $r x1 y1 x2 y2
        set grow [expr {$mnet eq $net ? $h : $e}]
        set ia [expr {max(0, int(floor(double($x1 - $grow) / $g)) + 1)}]
        set ib [expr {min($nx - 1, int(ceil(double($x2 + $grow) / $g)) - 1)}]
        set ja [expr {max(0, int(floor(double($y1 - $grow) / $g)) + 1)}]
        set jb [expr {min($ny - 1, int(ceil(double($y2 + $grow) / $g)) - 1)}]
        for {set j $ja} {$j <= $jb} {incr j} {
            for {set k [expr {$j * $nx + $ia}]} {$k <= $j * $nx + $ib} {incr k} {
                if {$mnet eq $net} { lset goal $k 1 } else { lset free $k 0 }
            }
        }
        if {$mnet eq $net} { set has_pin 1 }
    }
    # the band along the edge: where a wire without a pin ends, closed to the others
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set x [expr {$i * $g}]
            set y [expr {$j * $g}]
            if {$x <= $h || $y <= $h || $x >= $W - $h || $y >= $H - $h} {
                set k [expr {$j * $nx + $i}]
                if {$has_pin} { lset free $k 0 } else { lset goal $k 1 }
            }
        }
    }
    # places: the nearest grid point of each, if its bridge clears the other nets' metal5
    set place_of {}
    foreach {p role} [concat [list $port src] [join [lmap o $others {list $o dst}]]] {
        if {![info exists sites($p)]} { continue }
        foreach s $sites($p) {
            lassign $s x y layer
            set i [expr {int(round(double($x) / $g))}]
            set j [expr {int(round(double($y) / $g))}]
            set k [expr {$j * $nx + $i}]
            if {![lindex $free $k] || ($role eq "dst" && $k in $skip)} { continue }
            set bridge [hull [square $x $y $h] [square [expr {$i * $g}] [expr {$j * $g}] $h]]
            if {![m5_fits $net $bridge] || ![stack_fits $net $x $y]} { continue }
            if {[dict exists $place_of $role,$k]} { continue }
            dict set place_of $role,$k [list $p $x $y $layer $bridge]
            if {$role eq "src"} {
                lset dist $k 0
                lappend queue $k
            } else {
                lset goal $k 1
            }
        }
    }
    if {![info exists queue]} { error "$net: no room for a via stack on $port" }
    set end -1
    for {set q 0} {$q < [llength $queue]} {incr q} {
        set k [lindex $queue $q]
        if {[lindex $goal $k]} { set end $k; break }
        set d [expr {[lindex $dist $k] + 1}]
        set i [expr {$k % $nx}]
        foreach {step ok} [list 1 [expr {$i < $nx - 1}] -1 [expr {$i > 0}] $nx 1 -$nx 1] {
            set m [expr {$k + $step}]
            if {!$ok || $m < 0 || $m >= $n || ![lindex $free $m] || [lindex $dist $m] >= 0} { continue }
            lset dist $m $d
            lappend queue $m
        }
    }
    if {$end < 0} { error "$net: no metal5 path from $port to [expr {$has_pin ? "its net" : "the edge"}]" }
    # back to a place, keeping straight where the distances allow
    set path [list $end]
    set k $end
    set last 0
    while {[lindex $dist $k] > 0} {
        set next -1
        foreach step [list $last 1 -1 $nx -$nx] {
            if {$step == 0} { continue }
            set m [expr {$k - $step}]
            if {$m < 0 || $m >= $n || abs($m % $nx - $k % $nx) > 1} { continue }
            if {[lindex $dist $m] == [lindex $dist $k] - 1} { set next $m; set last $step; break }
        }
        set k $next
        lappend path $k
    }
    set path [lreverse $path]
    set last_place {}
    if {[dict exists $place_of dst,$end]} { set last_place [dict get $place_of dst,$end] }
    return [list $path [dict get $place_of src,[lindex $path 0]] $last_place]
}

# draws a grid path as straight runs of metal5, clipped to the cell
proc draw {net h path} {
    global m5 g W H
    set nx [expr {$W / $g + 1}]
    set runs {}
    set start [lindex $path 0]
    set prev $start
    set dir 0
    foreach k [lrange $path 1 end] {
        set step [expr {$k - $prev}]
        if {$dir != 0 && $step != $dir} { lappend runs [list $start $prev]; set start $prev }
        set dir $step
        set prev $k
    }
    lappend runs [list $start $prev]
    foreach run $runs {
        lassign $run a b
        set xa [expr {($a % $nx) * $g}]
        set ya [expr {($a / $nx) * $g}]
        set xb [expr {($b % $nx) * $g}]
        set yb [expr {($b / $nx) * $g}]
        set r [hull [square $xa $ya $h] [square $xb $yb $h]]
        set r [list [expr {max(0, [lindex $r 0])}] [expr {max(0, [lindex $r 1])}] \
                    [expr {min($W, [lindex $r 2])}] [expr {min($H, [lindex $r 3])}]]
        rect m5 $r
        lappend m5 [list $net $r]
    }
    return [lindex $m5 end 1]
}

proc place {net item} {
    global m5
    lassign $item port x y layer bridge
    stack $net $x $y $layer
    rect m5 $bridge
    lappend m5 [list $net $bridge]
}

array set info {}
foreach {net w ports cls use} $nets { set info($net) [list [i [expr {$w / 2.0}]] $ports $cls $use] }
foreach net $order {
    lassign $info($net) h ports cls use
    # the first port to the edge, each other one to the net's metal5 or to a place of the ports before it
    set done {}
    foreach port $ports {
        # a wire between two places whose stacks would crowd each other is tried again without the far one
        set skip {}
        while 1 {
            lassign [route $net $h $port $done $skip] path first last
            if {$last eq {}} { break }
            set pad_a [square [lindex $first 1] [lindex $first 2] $pad4]
            set pad_b [square [lindex $last 1] [lindex $last 2] $pad4]
            if {[gap $pad_a $pad_b] >= [i 0.42]} { break }
            lappend skip [lindex $path end]
        }
        place $net $first
        set r [draw $net $h $path]
        if {$done eq {}} {
            set pin_rect($net) $r
            set k [lindex $path end]
            set pin_at($net) [list [expr {($k % ($W / $g + 1)) * $g}] [expr {($k / ($W / $g + 1)) * $g}]]
        }
        if {$last ne {}} { place $net $last }
        lappend done $port
    }
    # a supply's strap takes a via stack at every further place under it
    if {$use in {power ground}} {
        set more 0
        foreach port $ports {
            foreach s $sites($port) {
                lassign $s x y layer
                set need [square $x $y [i 0.71]]
                foreach e $m5 {
                    lassign $e n q
                    if {$n eq $net && [gap $need $q] <= -[i 1.42] && [stack_fits $net $x $y 0]} {
                        stack $net $x $y $layer
                        incr more
                        break
                    }
                }
            }
        }
        puts "$net: [expr {$more + 1}] via stacks"
    }
}

# pins: the end of each wire at the cell's edge, in the schematic's order
set index 0
foreach {net w ports cls use} $nets {
    lassign $pin_rect($net) x1 y1 x2 y2
    lassign $pin_at($net) px py
    set h [i [expr {$w / 2.0}]]
    if {$px <= $h} {
        set side left
        set r [list 0 [expr {$py - $h}] [expr {min($x2, 2 * $h)}] [expr {$py + $h}]]
    } elseif {$px >= $W - $h} {
        set side right
        set r [list [expr {max($x1, $W - 2 * $h)}] [expr {$py - $h}] $W [expr {$py + $h}]]
    } elseif {$py <= $h} {
        set side bottom
        set r [list [expr {$px - $h}] 0 [expr {$px + $h}] [expr {min($y2, 2 * $h)}]]
    } else {
        set side top
        set r [list [expr {$px - $h}] [expr {max($y1, $H - 2 * $h)}] [expr {$px + $h}] $H]
    }
    box values {*}$r
    label $net c metal5
    port make [incr index]
    port class $cls
    port use $use
    puts "pin $net: $side, metal5, [lmap v $r {um $v}]"
}

property FIXED_BBOX "0 0 $W $H"
puts "sardriverbuffer: [um $W] x [um $H] um, core [um [expr {$cx2 - $cx1}]] x [um [expr {$cy2 - $cy1}]] um at ([um $mg], [um $mg])"
save sardriverbuffer
gds write sardriverbuffer.gds
lef write sardriverbuffer.lef -hide
quit -noprompt
