# sardrv_core layout: the five leaf blocks as one cell, from the kit's device generators

# Device sizes, copied from the leaf schematics (W and L in um, W per finger)
#   name   type  w     l     nf   reason
set devices {
    MI1    n     1     0.5   1    "PD buffer: PDR to VSS while PD is high; L = 0.5 for its leakage"
    MI2    p     4     0.5   2    "PD buffer: PDA's pull-up from PD, 8/0.5, so the wake is not delayed"
    MI5    n     1     0.5   1    "PD buffer: PDA to PDS, with MI6"
    MI6    plvt  2     0.5   1    "PD buffer: lvt, puts PDA's threshold near VDD/2 at every corner"
    MT1    p     4     0.5   1    "Schmitt trigger, PDS to PDXB: pull-up stack"
    MT2    p     4     0.5   1    "Schmitt trigger: pull-up stack"
    MT3    n     2     0.5   1    "Schmitt trigger: pull-down stack"
    MT4    n     2     0.5   1    "Schmitt trigger: pull-down stack"
    MT5    p     1     0.5   1    "Schmitt trigger: feedback to SX"
    MT6    n     0.5   0.5   1    "Schmitt trigger: feedback to SY"
    MSX    n     0.42  2     1    "SX to VSS in PD, weak: the pull-up stack overcomes it at PD's fall"
    MI3    n     1     0.5   1    "PD buffer, PDXB to PDX"
    MI4    p     2     0.5   1    "PD buffer, PDXB to PDX"
    MB     n     8     1     2    "IBIAS diode, 16/1 at 10 uA"
    MBN    n     8     1     1    "NB to PB, 5 uA for the PB diode"
    MBP    p     4     1     8    "PB diode, 32/1"
    MS1    n     4     0.15  2    "opens the IBIAS diode in PD"
    MS2    n     1     0.15  1    "NB to VSS in PD"
    MS3    n     1     0.15  1    "PB to VSS in PD"
    MSP    n     4     0.15  1    "opens the PB diode in PD"
    M1     n     0.5   1     48   "pair, 24/1 in 0.5 um fingers (narrow-width Vt keeps the tail node inside the window)"
    M2     n     0.5   1     48   "pair, same as M1"
    M3     p     8     0.22  46   "mirror diode, 368/0.22, standard like M6 so that Vsg3 tracks Vsg6"
    M4     p     8     0.22  46   "mirror output, same as M3"
    M5     n     8     1     26   "tail, 130 uA from NB"
    MS4    p     1     0.15  1    "mirror node to VDD in PD"
    MS5    p     0.42  4     1    "tail to VDD in PD and at wake (WH), weak"
    M6     p     6     0.18  64   "second stage, 384/0.18 at 120 uA, low overdrive"
    M7     n     8     1     24   "second-stage sink from NB"
    MZ     n     4.5   0.5   48   "nulling resistor, triode, own p-well"
    MZR    n     5     0.5   4    "Mz's diode copy at Ir = 5 uA, own p-well"
    MPR    p     4     1     8    "Ir source from PB"
    M6R    p     6     0.18  8    "replica of M6, 8 of its 64 fingers"
    M7RA   n     5     1     4    "replica sink, fixed part from NB"
    M7RB   n     8     1     2    "replica sink, the servo's part from H"
    MS6    p     1     0.15  1    "GZ to VDD in PD and at wake (WH)"
    MS7    p     1     0.15  1    "V1R to VDD in PD"
    MST    p     4     1     8    "servo tail from PB"
    MSA    plvt  8     2     4    "servo pair, V1 side, 32/2 for a small offset in V1 - V1R"
    MSB    plvt  8     2     4    "servo pair, V1R side, 32/2 for a small offset in V1 - V1R"
    MLA    n     4     4     2    "servo mirror diode, 8/4 for matching"
    MLB    n     4     4     2    "servo mirror output, 8/4 for matching"
    MS10   n     1     0.15  1    "H to VSS in PD"
    MS11   n     1     0.15  1    "HD to VSS in PD"
    MS12   p     1     0.15  1    "ST to VDD in PD"
    MS8    p     0.42  4     1    "V1 to VDD in PD, weak"
    MS9    p     0.42  0.5   1    "VZ to VDD in PD; 0.42/0.5 charges Cc within 2 us at ss_cold"
    MO     n     1     0.5   1    "OUT to VSS in PD, never to IN; L = 0.5 for leakage while awake"
    MZC    nlvt  4     0.15  2    "VZ to V1 when VZ rises a threshold above it (wake), so VZ stays within 0.15 V of VDD"
    MO2    n     8     0.15  4    "OUT to VSS in sleep and at wake until M6 conducts, 32/0.15"
    MG1    p     0.42  8     1    "G's weak pull-up in PD"
    MG2    n     1     0.5   1    "G low once WH rises"
    MG3    n     2     0.5   1    "G low while OUT is up"
    MD1    p     8     0.18  1    "WH high when M6 conducts: a 1/48 copy of M6"
    MD2    n     0.42  16    1    "WH's weak pull-down while G is high"
    MD3    n     0.42  4     1    "WH low in PD"
    DUM    n     0.5   1     2    "pair dummies, M1's fingers with every terminal on VSS"
    MDM    n     1     1     8    "charge-cancelling dummy on INP, 8/1: source and drain both SD"
    MSD1   p     1     0.5   1    "SD to VDD while the tail node is low"
    MSD2   n     0.42  2     1    "SD to VSS in PD, weak against MSD1"
}
# Cc: cap_mim_m3_1, 36 x 36 um, top plate VZ, bottom plate OUT
set cc_size 36
# CH: cap_mim_m3_1, 26 x 26 um, top plate H, bottom plate VSS: the servo's dominant pole
set ch_size 26
# CD: cap_mim_m3_1, 13 x 13 um, top plate PDA, bottom plate VSS: with RD, PD's delay on its rise
set cd_size 13
# RD: res_high_po, one straight 0.35 x 42 um segment, PDR to PDA, body VSS
set rd_w 0.35
set rd_l 42

# Floorplan: four device rows, bottom to top, with a routing channel below, between and above them.
# Each entry: instance, device, stripe nets (source/drain stripes, left to right, repeated as needed),
# gate, body, then options: nf (fingers of this piece), dirs (net up or down to a channel),
# gate (its contact on the left, the default, or right), gap (um before it; negative abuts guard rings),
# at (where its gap starts, in um from the row's left end: the row stops with an error if the entries
# before it reach past that), iso (room for a deep n-well round it).
# MIMs: {instance CAP top bottom size}; the poly resistor: {instance RES left-end right-end body}.
# Matched pieces: M1 and M2 in halves (A B B A between dummies), the servo pair and its mirror likewise;
# M3 and M4 are one device of twice M3's fingers whose drains alternate N1, V1, ..., N1.
# M6R sits between M6's two halves, so that the replica sees M6's own gradients.
# M2's drains (V1) go down to channel 1, so that no V1 metal runs beside INP's gate contacts and track
# above the pair; M1B's gate contact sits at its right end, clear of the VDD terminals above, and MS5
# sends VDD up, clear of it.
# The PD buffer sits at the left of rows 1, 3 and 4, left of INP's track. PD's rise moves PD, PDR and PDA
# at once, before it reaches the switches: RD lies with its PDR end above MI1, so that PDR's spine stands
# at the cell's left edge beside PD's, and MI5, an NMOS in row 3 beside MI6, keeps PDA in channel 3 alone,
# with no spine beside the bias lines. SX and SY stay in one channel each.
# M7RA starts at a fixed place, where the V1R terminals of M7RA and M7RB clear M1B's T terminals coming
# down into channel 1, whatever the row holds left of it.
# Mzr starts at a fixed place in the pair's row, with room after DUMR for the dummy on INP and its two
# drivers. MDM's gate contact on its left keeps INP's track short; its source and drain (SD), and MSD1
# and MSD2, which drive SD, send every terminal down to channel 1, so SD has one track there and no spine,
# and none of its metal comes near INP's track but MDM's own.
# M6A keeps its place in row 4 whatever CD's size.
set rows {
    {
        {MI1 MI1 {PDR VSS} PD VSS}
        {MT4 MT4 {SY VSS} PDS VSS dirs {SY down}}
        {MT3 MT3 {PDXB SY} PDS VSS}
        {MT6 MT6 {VDD SY} PDXB VSS}
        {MI3 MI3 {PDX VSS} PDXB VSS}
        {MS1 MS1 {IBIAS NB} PDXB VSS}
        {MS2 MS2 {NB VSS} PDX VSS}
        {MS3 MS3 {PB VSS} PDX VSS}
        {MSP MSP {PBD PB} PDXB VSS}
        {MB MB {NB VSS} NB VSS}
        {MBN MBN {PB VSS} NB VSS}
        {M5 M5 {T VSS} NB VSS}
        {M7 M7 {OUT VSS} NB VSS}
        {M7RA M7RA {V1R VSS} NB VSS at 124.57}
        {M7RB M7RB {V1R VSS} H VSS}
        {MLA1 MLA {HD VSS} HD VSS nf 1}
        {MLB1 MLB {H VSS} HD VSS nf 1 gap -0.53}
        {MLB2 MLB {H VSS} HD VSS nf 1 gap -0.53}
        {MLA2 MLA {HD VSS} HD VSS nf 1 gap -0.53}
        {MS10 MS10 {H VSS} PDX VSS}
        {MS11 MS11 {HD VSS} PDX VSS}
        {MO MO {OUT VSS} PDX VSS}
        {MZC MZC {VZ V1} VZ VSS}
        {MO2 MO2 {OUT VSS} G VSS}
        {MG3 MG3 {G VSS} OUT VSS}
        {MG2 MG2 {G VSS} WH VSS}
        {MD2 MD2 {WH VSS} G VSS}
        {MD3 MD3 {WH VSS} PDX VSS}
    }
    {
        {DUML DUM {VSS} VSS VSS gap 0.3}
        {M1A M1 {N1 T} INN VSS nf 24 gap -0.53}
        {M2A M2 {V1 T} INP VSS nf 24 dirs {V1 down} gap -0.53}
        {M2B M2 {V1 T} INP VSS nf 24 dirs {V1 down} gap -0.53}
        {M1B M1 {N1 T} INN VSS nf 24 gate right gap -0.53}
        {DUMR DUM {VSS} VSS VSS gap -0.53}
        {MDM MDM {SD} INP VSS dirs {SD down}}
        {MSD1 MSD1 {SD VDD} T VDD dirs {SD down VDD down T down}}
        {MSD2 MSD2 {SD VSS} PDX VSS dirs {SD down VSS down PDX down}}
        {MZR MZR {GZ V1R} GZ V1R iso 1 at 178.7 gap 3 dirs {GZ down V1R down}}
        {MZ MZ {V1 VZ} GZ V1 iso 1 gap 7 dirs {V1 down VZ down GZ down}}
    }
    {
        {MI2 MI2 {PDA VDD} PD VDD}
        {MI6 MI6 {PDS VDD} PDA VDD dirs {VDD up}}
        {MI5 MI5 {PDS VSS} PDA VSS dirs {VSS up}}
        {MT1 MT1 {SX VDD} PDS VDD}
        {MT2 MT2 {PDXB SX} PDS VDD dirs {SX up VDD up}}
        {MT5 MT5 {SX VSS} PDXB VDD dirs {VSS up VDD up}}
        {MI4 MI4 {PDX VDD} PDXB VDD dirs {VDD up}}
        {MBP MBP {PBD VDD} PB VDD}
        {MPR MPR {GZ VDD} PB VDD}
        {MST MST {ST VDD} PB VDD}
        {MS6 MS6 {GZ VDD} WH VDD}
        {MS7 MS7 {V1R VDD} PDXB VDD}
        {MS12 MS12 {ST VDD} PDXB VDD}
        {MS4 MS4 {N1 VDD} PDXB VDD}
        {M34 M3 {N1 VDD V1 VDD} N1 VDD nf 92}
        {MS5 MS5 {T VDD} WH VDD dirs {VDD up}}
        {MD1 MD1 {WH VDD} V1 VDD}
        {MG1 MG1 {G VDD} PDXB VDD}
        {MSX MSX {SX VSS} PDX VSS dirs {VSS up}}
    }
    {
        {RD RES PDR PDA VSS}
        {CD CAP PDA VSS $cd_size gap 1.0}
        {M6A M6 {OUT VDD} V1 VDD nf 32 at 67.28 gap 1.5}
        {M6R M6R {V1R VDD} V1R VDD gap -0.53}
        {M6B M6 {OUT VDD} V1 VDD nf 32 gap -0.53}
        {MS8 MS8 {V1 VDD} PDXB VDD}
        {MS9 MS9 {VZ VDD} PDXB VDD}
        {MSA1 MSA {H ST} V1 ST nf 2 gap 2.5}
        {MSB1 MSB {HD ST} V1R ST nf 2 gap -0.53}
        {MSB2 MSB {HD ST} V1R ST nf 2 gap -0.53}
        {MSA2 MSA {H ST} V1 ST nf 2 gap -0.53}
        {CH CAP H VSS $ch_size gap 2.0}
    }
}

# Ports in the schematic's order, and the inner nets that benches probe, by their flattened names
set ports {VDD VSS INP INN OUT PD IBIAS}
set probes {V1 VZ NB PB PDX PDXB PBD V1R GZ H HD ST T N1 PDA PDR PDS SX SY G WH SD}
set probe_names {PBD xbias_pbd V1R xcomp_v1r GZ xcomp_gz H xcomp_h HD xcomp_hd ST xcomp_st T xpair_t N1 xpair_n1
    PDA xbias_pda PDR xbias_pdr PDS xbias_pds SX xbias_sx SY xbias_sy G xclamp_g SD xpair_sd}

# Grid and wires (um)
set track_pitch 1.0
set track_width 0.5
set spine_pitch 1.2
set spine_width 0.6
set row_gap 0.6
set channel_margin 1.0

set here [file dirname [file normalize [info script]]]
set outdir [file join [file dirname $here] build layout]
file mkdir $outdir
cd $outdir
foreach old [glob -nocomplain *.mag] { file delete $old }

snap internal
load sardrv_core
catch {cellname delete (UNNAMED)}

# drawing helpers: um in, internal units (5 nm) inside
proc i {x} { return [expr {int(round($x * 200.0))}] }
proc um {x} { return [expr {$x / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
proc pad {layer x y hw hh} { rect $layer [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}] }

# contact stacks: layer, half width, half height (um), bottom to top
proc stack {x y layers} {
    foreach {layer hw hh} $layers { pad $layer $x $y [i $hw] [i $hh] }
}
proc via1 {x y} { stack $x $y {m1 0.16 0.19 via1 0.13 0.13 m2 0.16 0.19} }
proc via2 {x y} { stack $x $y {m2 0.19 0.19 via2 0.14 0.14 m3 0.25 0.25} }
proc via3 {x y} { stack $x $y {m3 0.25 0.25 via3 0.16 0.16 m4 0.25 0.25} }
# li to metal2, for gate pads and tap rings
proc licon {x y} {
    stack $x $y {li 0.2 0.2 mcon 0.085 0.085}
    via1 $x $y
}

# a terminal: metal2 from (x, y) to the channel above or below the row
set terms {}
proc term {net x y dir} {
    global terms row_index
    set channel [expr {$dir eq "up" ? $row_index + 1 : $row_index}]
    lappend terms [list $net $x $y $channel]
}

array set dev {}
foreach {name type w l nf reason} $devices { set dev($name) [list $type $w $l $nf] }
array set model {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 plvt pfet_01v8_lvt}

# one generated device with its straps; returns its box
proc place {inst name x y stripes gate body opts} {
    global dev model
    lassign $dev($name) type w l nf
    set dirs {}
    set iso 0
    set side left
    if {[dict exists $opts nf]} { set nf [dict get $opts nf] }
    if {[dict exists $opts gate]} { set side [dict get $opts gate] }
    if {[dict exists $opts dirs]} { set dirs [dict get $opts dirs] }
    if {[dict exists $opts iso]} { set iso [dict get $opts iso] }
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model($type) $inst w $w l $l nf $nf m 1 \
        guard 1 viagate 0 viasrc 100 viadrn 100 viagl 100 viagr 100 topc 1 botc 1 \
        set_x_to_guard 1.0
    select cell $inst
    move to $x $y
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]

    # stripes, gates and guard ring follow the generator's own rules
    set leff [expr {max($l, 0.185)}]
    set pitch [expr {2 * int(round($leff * 100.0)) + 58}]
    set gtp [expr {[string index $type 0] eq "p" ? 0.32 : 0.275}]
    set yg [expr {$cy + [i [expr {$w / 2.0 + $gtp}]]}]
    set xs0 [expr {$cx - $nf * $pitch / 2}]
    set ring [expr {$xs0 - [i 1.145]}]
    set hl [i [expr {max($l, 0.33) / 2.0}]]
    set gl [expr {$xs0 + $pitch / 2 + ($nf - 1) * $pitch}]

    # source and drain stripes
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripes [expr {$k % [llength $stripes]}]]
        set xs [expr {$xs0 + $k * $pitch}]
        via1 $xs $cy
        set dir [expr {$k % 2 == 0 ? "up" : "down"}]
        if {[dict exists $dirs $net]} { set dir [dict get $dirs $net] }
        term $net $xs $cy $dir
    }

    # gate: li bar over the top poly contacts, and for alternating contacts the bottom ones too;
    # its contact beside the first stripe, or beside the last one
    set xl [expr {$xs0 + $nf * $pitch}]
    if {$side eq "left"} {
        set ga [expr {$xs0 - [i 0.8]}]
        set gb [expr {$gl + $hl}]
        set xg [expr {$xs0 - [i 0.6]}]
        set va $ga
        set vb [expr {$xs0 - [i 0.4]}]
    } else {
        set ga [expr {$xs0 + $pitch / 2 - $hl}]
        set gb [expr {$xl + [i 0.8]}]
        set xg [expr {$xl + [i 0.6]}]
        set va [expr {$xl + [i 0.4]}]
        set vb $gb
    }
    rect li $ga [expr {$yg - [i 0.085]}] $gb [expr {$yg + [i 0.085]}]
    if {$nf > 1 && $l < 0.26} {
        set yb [expr {2 * $cy - $yg}]
        rect li $ga [expr {$yb - [i 0.085]}] $gb [expr {$yb + [i 0.085]}]
        rect li $va [expr {$yb - [i 0.085]}] $vb [expr {$yg + [i 0.085]}]
    }
    licon $xg $yg
    set dir up
    if {[dict exists $dirs $gate]} { set dir [dict get $dirs $gate] }
    term $gate $xg $yg $dir

    # body: the guard ring's left side
    via1 $ring $cy
    set dir down
    if {[dict exists $dirs $body]} { set dir [dict get $dirs $body] }
    term $body $ring $cy $dir

    # room for a deep n-well round it
    global inst_box inst_row row_index
    set inst_box($inst) [list $x1 $y1 $x2 $y2]
    set inst_row($inst) $row_index
    if {$iso} {
        return [list [expr {$x1 - [i 2.5]}] [expr {$y1 - [i 2.5]}] [expr {$x2 + [i 2.5]}] [expr {$y2 + [i 2.5]}]]
    }
    return [list $x1 $y1 $x2 $y2]
}

# an isolated p-well: one deep n-well round the instances, its n-ring on VDD
proc isolate {insts} {
    global inst_box inst_row row_index
    set bs {}
    foreach inst $insts { lappend bs $inst_box($inst) }
    set x1 [tcl::mathfunc::min {*}[lmap b $bs {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $bs {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $bs {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $bs {lindex $b 3}]]
    box values [expr {$x1 - [i 2.0]}] [expr {$y1 - [i 2.0]}] [expr {$x2 + [i 2.0]}] [expr {$y2 + [i 2.0]}]
    sky130::deep_nwell_draw
    set xr [expr {$x1 - [i 2.03]}]
    set yr [expr {($y1 + $y2) / 2}]
    licon $xr $yr
    set row_index $inst_row([lindex $insts 0])
    term VDD $xr $yr down
}

# a MIM capacitor in a row: both plates drop in metal4 to the channel below
proc place_mim {inst size x y top bottom} {
    global terms row_index inst_box inst_row mims
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $size l $size
    select cell $inst
    move to $x $y
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    # top plate strap under the metal4 plate, bottom plate from its metal4 strip at the right edge
    set xt [expr {$cx - [i 0.73]}]
    set xb [expr {$x2 - [i 0.26]}]
    set ytop [expr {$y1 + [i 1.5]}]
    rect m4 [expr {$xt - [i 1.0]}] $y1 [expr {$xt + [i 1.0]}] $ytop
    lappend terms [list $top $xt $ytop $row_index m4]
    lappend terms [list $bottom $xb [expr {$y1 + [i 1.0]}] $row_index m4]
    set inst_box($inst) [list $x1 $y1 $x2 $y2]
    set inst_row($inst) $row_index
    lappend mims [list $x1 $y1 $x2 $y2]
    return [list $x1 $y1 $x2 $y2]
}

# the poly resistor in a row: the generator draws it upright, so it is turned to lie along the row; both
# ends and the guard ring (the body) drop in metal2 to the channel below
proc place_res {inst x y enda endb body} {
    global terms row_index inst_box inst_row rd_w rd_l
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $inst w $rd_w l $rd_l guard 1
    select cell $inst
    clockwise 90
    move to $x $y
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    if {$x2 - $x1 < [i $rd_l]} { error "$inst: the resistor does not lie along the row" }
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    # end contacts: 2.16 um long beyond the body (l - 0.16 drawn); the ring's right side 0.265 um inside the box
    set de [i [expr {($rd_l - 0.16) / 2.0 + 1.08}]]
    foreach net [list $enda $endb] xe [list [expr {$cx - $de}] [expr {$cx + $de}]] {
        via1 $xe $cy
        term $net $xe $cy down
    }
    set xr [expr {$x2 - [i 0.265]}]
    licon $xr $cy
    term $body $xr $cy down
    set inst_box($inst) [list $x1 $y1 $x2 $y2]
    set inst_row($inst) $row_index
    return [list $x1 $y1 $x2 $y2]
}

# Pass 1: which nets each channel carries (a net with terminals in two channels gets a spine)
proc entry_terms {entry} {
    global dev
    lassign $entry inst name stripes gate body
    if {$name eq "CAP"} { return [list $stripes m4 $gate m4] }
    if {$name eq "RES"} { return [list $stripes down $gate down $body down] }
    set opts [lrange $entry 5 end]
    set nf [lindex $dev($name) 3]
    set dirs {}
    if {[dict exists $opts nf]} { set nf [dict get $opts nf] }
    if {[dict exists $opts dirs]} { set dirs [dict get $opts dirs] }
    set out {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $stripes [expr {$k % [llength $stripes]}]]
        set dir [expr {$k % 2 == 0 ? "up" : "down"}]
        if {[dict exists $dirs $net]} { set dir [dict get $dirs $net] }
        lappend out $net $dir
    }
    foreach {net dir} [list $gate up $body down] {
        if {[dict exists $dirs $net]} { set dir [dict get $dirs $net] }
        lappend out $net $dir
    }
    if {[dict exists $opts iso]} { lappend out VDD down }
    return $out
}

set nrows [llength $rows]
for {set c 0} {$c <= $nrows} {incr c} { set below($c) {}; set above($c) {}; set drops($c) {} }
# Cc's plates come down in metal4 into the channel under Mz's row
set drops(1) {VZ OUT}
for {set r 0} {$r < $nrows} {incr r} {
    foreach entry [lindex $rows $r] {
        foreach {net dir} [entry_terms $entry] {
            if {$dir eq "m4"} {
                if {$net ni $drops($r)} { lappend drops($r) $net }
            } elseif {$dir eq "up"} {
                if {$net ni $below([expr {$r + 1}])} { lappend below([expr {$r + 1}]) $net }
            } else {
                if {$net ni $above($r)} { lappend above($r) $net }
            }
        }
    }
}

# tracks: nets from the row below at the bottom, nets from both rows in the middle, from above on top,
# but for those pinned to a channel's bottom or top. Channel 2: INP at the bottom beside VSS, where no
# other net's track or terminal runs beside it, and INN on top, 4 um above INP, so that the macro's
# metal5 wires on the two keep their spacing; no other net but N1 and VDD (a quiet one each) in it.
# Channel 1: VDD on top, a quiet track between V1's track and the pair's gates, and the PD buffer's lines
# at the bottom, PDX among them although MSD2 takes it from above, away from the tail node's track.
# Channel 3: VDD on top, where the PD buffer's VDD terminals from below pass under RD alone, and row 4's
# reach it past no other track.
set pinned {
    1 {bottom {PDR PD PDS PDXB PDX} top {VDD}}
    2 {bottom {INP VSS} top {INN} only {N1 VDD}}
    3 {bottom {} top {VDD}}
}
set spines {}
array set seen {}
for {set c 0} {$c <= $nrows} {incr c} {
    set low {}; set mid {}; set high {}
    foreach net $below($c) { if {$net in $above($c)} { lappend mid $net } else { lappend low $net } }
    foreach net $above($c) { if {$net ni $below($c)} { lappend high $net } }
    set tracks($c) [concat $low $mid $high]
    # metal4 drops cross metal2 freely, so their tracks can go anywhere
    foreach net $drops($c) { if {$net ni $tracks($c)} { lappend tracks($c) $net } }
    if {[dict exists $pinned $c]} {
        set bottom [dict get $pinned $c bottom]
        set top [dict get $pinned $c top]
        foreach net [concat $bottom $top] {
            if {$net ni $tracks($c)} { error "channel $c has no track of $net to pin" }
        }
        set rest [lmap net $tracks($c) {if {$net in $bottom || $net in $top} continue; set net}]
        if {[dict exists $pinned $c only]} {
            foreach net $rest {
                if {$net ni [dict get $pinned $c only]} { error "channel $c takes no track of $net" }
            }
        }
        set tracks($c) [concat $bottom $rest $top]
    }
    foreach net $tracks($c) {
        lappend seen($net) $c
        if {[llength $seen($net)] == 2 || ($net in $ports && $net ni $spines)} {
            if {$net ni $spines} { lappend spines $net }
        }
    }
}

# Pass 2: draw. Spines on the left, then the rows and channels upwards.
set x0 [i 2.0]
set y [i 0]
set boxes {}
set mims {}
for {set c 0} {$c <= $nrows} {incr c} {
    set n [llength $tracks($c)]
    set chan_bottom($c) [expr {$y + [i $channel_margin]}]
    set y [expr {$y + [i [expr {2 * $channel_margin + $n * $track_pitch}]]}]
    if {$c == $nrows} { break }
    set row_index $c
    set x $x0
    set top $y
    foreach entry [lindex $rows $c] {
        lassign $entry inst name stripes gate body
        set opts [lrange $entry 5 end]
        set gap $row_gap
        if {[dict exists $opts gap]} { set gap [dict get $opts gap] }
        if {[dict exists $opts at]} {
            set xat [expr {$x0 + [i [dict get $opts at]]}]
            if {$x > $xat} { error "row [expr {$c + 1}]: the entries before $inst reach [um [expr {$x - $xat}]] um past its place" }
            set x $xat
        }
        set x [expr {$x + [i $gap]}]
        set base $y
        if {[dict exists $opts iso]} {
            set x [expr {$x + [i 2.5]}]
            set base [expr {$y + [i 2.5]}]
        }
        if {$name eq "CAP"} {
            set b [place_mim $inst [subst $body] $x $base $stripes $gate]
        } elseif {$name eq "RES"} {
            set b [place_res $inst $x $base $stripes $gate $body]
        } else {
            set b [place $inst $name $x $base $stripes $gate $body $opts]
        }
        # neighbouring PMOS on one body share one n-well (wells closer than 1.27 um must merge)
        set kind $name
        if {$name ni {CAP RES}} { set kind [string index [lindex $dev($name) 0] 0]$body }
        if {[info exists last_kind] && $kind eq $last_kind && [string index $kind 0] eq "p"} {
            set pb [lindex $boxes end]
            rect nwell [expr {[lindex $pb 2] - [i 0.1]}] [expr {max([lindex $pb 1], [lindex $b 1])}] \
                [expr {[lindex $b 0] + [i 0.1]}] [expr {min([lindex $pb 3], [lindex $b 3])}]
        }
        set last_kind $kind
        lappend boxes $b
        set x [lindex $b 2]
        set top [expr {max($top, [lindex $b 3])}]
        set row_right($c) $x
    }
    set row_top($c) $top
    unset last_kind
    set y $top
}
set height $y

# Mz and Mzr each in its own p-well, so that each body can sit on its own source
isolate MZR
isolate MZ

# Cc above Mz, right of the two PMOS rows, clear of the channel between them
set mz_box [lindex $boxes [expr {[llength [lindex $rows 0]] + [llength [lindex $rows 1]] - 1}]]
set ccx [expr {max($row_right(2), $row_right(3)) + [i 3.0]}]
set ccx [expr {max($ccx, [lindex $mz_box 0])}]
box values $ccx [expr {$row_top(1) + [i 2.0]}] $ccx [expr {$row_top(1) + [i 2.0]}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w $cc_size l $cc_size wmax 40 lmax 40
select cell CC
move to $ccx [expr {$row_top(1) + [i 2.0]}]
select cell CC
set cc_box [box values]
lassign $cc_box c1 c2 c3 c4
set ccx0 [expr {($c1 + $c3) / 2}]
set ccy0 [expr {($c2 + $c4) / 2}]
# top plate (metal4 over the MIM) down to VZ, bottom plate's metal4 strip down to OUT
set vz_x [expr {$ccx0 - [i 10.0]}]
set out_x [expr {$ccx0 + [i 18.67]}]
rect m4 [expr {$vz_x - [i 1.0]}] [expr {$ccy0 - [i 17.0]}] [expr {$vz_x + [i 1.0]}] $chan_bottom(1)
lappend terms [list VZ $vz_x [expr {$ccy0 - [i 17.0]}] 1 m4]
rect m4 [expr {$out_x - [i 0.24]}] [expr {$ccy0 - [i 18.0]}] [expr {$out_x + [i 0.24]}] $chan_bottom(1)
lappend terms [list OUT $out_x [expr {$ccy0 - [i 18.0]}] 1 m4]
set height [expr {max($height, $c4 + [i 1.0])}]
set width [expr {max([lindex $mz_box 2], $c3, $row_right(0), $row_right(1), $row_right(2), $row_right(3)) + [i 1.0]}]

# channels: a metal3 track for each net, metal2 from every terminal to it, vias at both ends
foreach t $terms {
    lassign $t net x ystart c kind
    set k [lsearch -exact $tracks($c) $net]
    if {$k < 0} { error "net $net has no track in channel $c" }
    set yt [expr {$chan_bottom($c) + [i [expr {($k + 0.5) * $track_pitch}]]}]
    if {$kind eq "m4"} {
        rect m4 [expr {$x - [i 0.25]}] $ystart [expr {$x + [i 0.25]}] $yt
        via3 $x $yt
    } else {
        rect m2 [expr {$x - [i 0.16]}] $ystart [expr {$x + [i 0.16]}] $yt
        # two terminals of one net closer than a via pitch share the first one's via
        set near {}
        if {[info exists vias($c,$net)]} {
            foreach xv $vias($c,$net) { if {abs($xv - $x) < [i 0.7]} { set near $xv } }
        }
        if {$near eq ""} {
            via2 $x $yt
            lappend vias($c,$net) $x
        } else {
            rect m2 [expr {min($x, $near) - [i 0.16]}] [expr {$yt - [i 0.19]}] [expr {max($x, $near) + [i 0.16]}] [expr {$yt + [i 0.19]}]
        }
    }
    lappend span($c,$net) $x
}
# a metal2 terminal from below must not run past one from above at the same place
foreach t $terms {
    lassign $t net x ystart c kind
    foreach u $terms {
        lassign $u net2 x2 ystart2 c2 kind2
        if {$kind eq "m4" || $kind2 eq "m4"} { continue }
        if {$c2 != $c || $net2 eq $net || abs($x2 - $x) >= [i 0.6]} { continue }
        set k1 [lsearch -exact $tracks($c) $net]
        set k2 [lsearch -exact $tracks($c) $net2]
        set yt [expr {$chan_bottom($c) + [i [expr {($k1 + 0.5) * $track_pitch}]]}]
        if {$ystart < $yt && $ystart2 > $yt && $k1 >= $k2} {
            error "channel $c: $net at [um $x] runs into $net2 at [um $x2]"
        }
    }
}

# spines: metal4 runs over rows and channels alike, so each goes near its own terminals, on a
# 1.2 um grid, clear of the other spines, of the MIMs and their metal4 drops; a track that it extends
# must stay 1.34 um from Cc (capm.11), the one MIM beside channels. No spine but VSS's crosses INP's
# track within a pitch of its ends: each crossing couples its net into IN.
proc overlaps {a1 a2 b1 b2} { return [expr {$a1 < $b2 && $b1 < $a2}] }
set blocked [concat [list $cc_box] $mims]
set k [lsearch -exact $tracks(2) INP]
set inp_y [expr {$chan_bottom(2) + [i [expr {($k + 0.5) * $track_pitch}]]}]
set inp_x1 [expr {[tcl::mathfunc::min {*}$span(2,INP)] - [i $spine_pitch]}]
set inp_x2 [expr {[tcl::mathfunc::max {*}$span(2,INP)] + [i $spine_pitch]}]
proc crosses_inp {net x ya yb} {
    global inp_y inp_x1 inp_x2
    if {$net in {INP VSS}} { return 0 }
    return [expr {$x > $inp_x1 && $x < $inp_x2 && [overlaps $ya $yb [expr {$inp_y - [i 0.25]}] [expr {$inp_y + [i 0.25]}]]}]
}
foreach t $terms {
    lassign $t net x ystart c kind
    if {$kind ne "m4"} { continue }
    set k [lsearch -exact $tracks($c) $net]
    set yt [expr {$chan_bottom($c) + [i [expr {($k + 0.5) * $track_pitch}]]}]
    set hw [expr {$net eq "VZ" ? [i 1.0] : [i 0.25]}]
    lappend blocked [list [expr {$x - $hw}] [expr {min($yt, $ystart) - [i 0.25]}] [expr {$x + $hw}] [expr {max($yt, $ystart)}]]
}
# PD's rise moves PD, PDR and PDA at once, some 20 ns before it reaches the switches: their spines keep
# a free pitch from every spine but the PD buffer's own and the supplies', and no other net's track runs
# along theirs within two tracks, so that the edge stays off the bias lines and the loop while the SAR
# may still be sampling. A spine that would stretch a track along one of theirs goes elsewhere.
set prompt {PD PDR PDA}
set buffer_nets {PD PDR PDA PDS SX SY PDXB PDX VDD VSS}
proc quiet_pair {a b} {
    global prompt buffer_nets
    return [expr {!(($a in $prompt && $b ni $buffer_nets) || ($b in $prompt && $a ni $buffer_nets))}]
}
# the span of a net's track in channel c so far: its terminals and its spine once placed
proc track_span {c net} {
    global span spine_x
    set xs $span($c,$net)
    if {[dict exists $spine_x $net]} { lappend xs [dict get $spine_x $net] }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc beside_prompt {net c xa xb} {
    global tracks
    set k [lsearch -exact $tracks($c) $net]
    foreach j [list [expr {$k - 2}] [expr {$k - 1}] [expr {$k + 1}] [expr {$k + 2}]] {
        if {$j < 0 || $j >= [llength $tracks($c)]} { continue }
        set other [lindex $tracks($c) $j]
        if {[quiet_pair $net $other]} { continue }
        lassign [track_span $c $other] oa ob
        if {[overlaps $xa $xb $oa $ob]} { return 1 }
    }
    return 0
}
# INN's spine two pitches left of OUT's, where the macro's via stacks on the two take a short tie
set spine_beside {INN {OUT -2.4}}
set spine_x {}
set placed {}
foreach net $spines {
    set xs {}
    set mine {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set k [lsearch -exact $tracks($c) $net]
        if {$k < 0} { continue }
        set yt [expr {$chan_bottom($c) + [i [expr {($k + 0.5) * $track_pitch}]]}]
        lappend mine [list $yt [tcl::mathfunc::min {*}$span($c,$net)] [tcl::mathfunc::max {*}$span($c,$net)] $c]
        lappend xs {*}$span($c,$net)
    }
    set ys [lmap m $mine {lindex $m 0}]
    set ya [expr {[tcl::mathfunc::min {*}$ys] - [i 0.3]}]
    set yb [expr {[tcl::mathfunc::max {*}$ys] + [i 0.3]}]
    set want [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    if {[dict exists $spine_beside $net]} {
        lassign [dict get $spine_beside $net] other offset
        if {![dict exists $spine_x $other]} { error "the spine of $net goes beside that of $other, not placed yet" }
        set want [expr {[dict get $spine_x $other] + [i $offset]}]
    }
    set grid [i $spine_pitch]
    set best {}
    for {set x $x0} {$x < $width} {incr x $grid} {
        if {$best ne "" && abs($x - $want) >= abs($best - $want)} { continue }
        set ok [expr {![crosses_inp $net $x $ya $yb]}]
        foreach p $placed {
            lassign $p px pa pb pnet
            if {![overlaps $ya $yb $pa $pb]} { continue }
            set room $grid
            if {($net in $prompt && $pnet ni $buffer_nets) || ($pnet in $prompt && $net ni $buffer_nets)} {
                set room [expr {2 * $grid}]
            }
            if {abs($px - $x) < $room} { set ok 0; break }
        }
        foreach b $blocked {
            lassign $b bx1 by1 bx2 by2
            if {!$ok} { break }
            if {$x > $bx1 - [i 0.7] && $x < $bx2 + [i 0.7] && [overlaps $ya $yb $by1 $by2]} { set ok 0 }
        }
        foreach m $mine {
            lassign $m yt xa xb ch
            if {!$ok || ($x >= $xa && $x <= $xb)} { continue }
            if {[beside_prompt $net $ch [expr {min($xa, $x)}] [expr {max($xb, $x)}]]} { set ok 0; continue }
            if {$x < $xa} { set xb $xa; set xa $x } else { set xa $xb; set xb $x }
            foreach b [list $cc_box] {
                lassign $b bx1 by1 bx2 by2
                if {[overlaps $xa $xb [expr {$bx1 - [i 1.8]}] [expr {$bx2 + [i 1.8]}]] && \
                    [overlaps [expr {$yt - [i 0.25]}] [expr {$yt + [i 0.25]}] [expr {$by1 - [i 1.8]}] [expr {$by2 + [i 1.8]}]]} {
                    set ok 0
                }
            }
        }
        if {$ok} { set best $x }
    }
    if {$best eq ""} { error "no room for the spine of $net" }
    if {[dict exists $spine_beside $net] && $best != $want} {
        error "the spine of $net has no room beside that of [lindex [dict get $spine_beside $net] 0]"
    }
    dict set spine_x $net $best
    lappend placed [list $best $ya $yb $net]
}
for {set c 0} {$c <= $nrows} {incr c} {
    foreach net $tracks($c) {
        if {[beside_prompt $net $c {*}[track_span $c $net]]} {
            error "channel $c: the track of $net runs beside a track that PD's rise moves early"
        }
    }
}
for {set c 0} {$c <= $nrows} {incr c} {
    foreach net $tracks($c) {
        set yt [expr {$chan_bottom($c) + [i [expr {([lsearch -exact $tracks($c) $net] + 0.5) * $track_pitch}]]}]
        set xs $span($c,$net)
        set xa [tcl::mathfunc::min {*}$xs]
        set xb [tcl::mathfunc::max {*}$xs]
        if {[dict exists $spine_x $net]} {
            set xv [dict get $spine_x $net]
            via3 $xv $yt
            set xa [expr {min($xa, $xv)}]
            set xb [expr {max($xb, $xv)}]
        }
        set hw [i [expr {$track_width / 2.0}]]
        rect m3 [expr {$xa - $hw}] [expr {$yt - $hw}] [expr {$xb + $hw}] [expr {$yt + $hw}]
        lappend track_y($net) $yt
        set track_ends($c,$net) [list $xa $xb $yt]
        if {![info exists label_at($net)]} { set label_at($net) [list m3 [lindex $xs 0] $yt] }
    }
}
foreach net $spines {
    set xs [dict get $spine_x $net]
    set ys $track_y($net)
    set ya [tcl::mathfunc::min {*}$ys]
    set yb [tcl::mathfunc::max {*}$ys]
    set hw [i [expr {$spine_width / 2.0}]]
    rect m4 [expr {$xs - $hw}] [expr {$ya - $hw}] [expr {$xs + $hw}] [expr {$yb + $hw}]
    set label_at($net) [list m4 $xs $yb]
}

# Port labels, where the macro's via stacks land: at the top end of the port's spine, or as below.
#   VDD, VSS: the left end of a supply track, at the cell's left edge, where the macro's straps start
#   INP: the left end of its track, which keeps the macro's IN wire short
#   OUT: on its spine at the height of INN's label, which sits on INN's spine beside it
set port_at {
    VDD {track 3 left}
    VSS {track 0 left}
    INP {track 2 left}
    OUT {spine INN}
}
foreach {net at} $port_at {
    lassign $at kind a b
    if {$kind eq "track"} {
        if {![info exists track_ends($a,$net)]} { error "$net has no track in channel $a for its label" }
        lassign $track_ends($a,$net) xa xb yt
        set label_at($net) [list m3 [expr {$b eq "left" ? $xa : $xb}] $yt]
    } else {
        lassign $label_at($a) layer xl yl
        set ys $track_y($net)
        if {$yl < [tcl::mathfunc::min {*}$ys] || $yl > [tcl::mathfunc::max {*}$ys]} {
            error "the spine of $net does not reach the label of $a"
        }
        set label_at($net) [list m4 [dict get $spine_x $net] $yl]
    }
}

# labels: ports first, in order, then the probed inner nets
set index 0
foreach net $ports {
    lassign $label_at($net) layer xl yl
    box values [expr {$xl - [i 0.1]}] [expr {$yl - [i 0.1]}] [expr {$xl + [i 0.1]}] [expr {$yl + [i 0.1]}]
    label $net c $layer
    port make [incr index]
}
foreach net $probes {
    set text $net
    if {[dict exists $probe_names $net]} { set text [dict get $probe_names $net] }
    lassign $label_at($net) layer xl yl
    box values [expr {$xl - [i 0.1]}] [expr {$yl - [i 0.1]}] [expr {$xl + [i 0.1]}] [expr {$yl + [i 0.1]}]
    label $text c $layer
}

# instance boxes for the layout picture
set places [open sardrv_core.places w]
foreach inst [lsort [array names inst_box]] {
    puts $places "$inst [lmap v $inst_box($inst) {um $v}]"
}
puts $places "CC [lmap v $cc_box {um $v}]"
close $places

puts "sardrv_core: [um $width] x [um $height] um, [llength $spines] spines"
for {set c 0} {$c <= $nrows} {incr c} { puts "channel $c: $tracks($c)" }
puts "spines: [lmap {net x} [lsort -stride 2 -index 1 -integer $spine_x] {format "%s %.1f" $net [um $x]}]"
select top cell
writeall force
gds write sardrv_core.gds
quit -noprompt
