# SIZES
# name device w l nf m; w is per finger, nf fingers in each of m rows. A row of the pair holds
# 40 fingers each of M1 and M2 and a dummy at each end.
set sizes {
    pair nfet_01v8_lvt 5   0.35 82 2
    MT   nfet_01v8     2   1    40 8
    MP1a pfet_01v8     5   1    36 3
    MP1b pfet_01v8     5   1    36 2
    MP2a pfet_01v8     5   1    36 3
    MP2b pfet_01v8     5   1    36 2
    MC1  pfet_01v8_lvt 5   0.85 32 2
    MC2  pfet_01v8_lvt 5   0.85 32 2
    MN3  nfet_01v8     5   0.5  8  1
    MN4  nfet_01v8     5   0.5  8  1
    MN1  nfet_01v8     6   1    4  1
    MN2  nfet_01v8     6   1    4  1
    MI1  pfet_01v8     1   0.15 1  1
    MI2  nfet_01v8     0.5 0.15 1  1
    MD1  nfet_01v8     1   0.15 1  1
    MD2  nfet_01v8     1   0.15 1  1
    MD3  pfet_01v8     2   0.15 1  1
    MD4  pfet_01v8     2   0.15 1  1
    MD5  nfet_01v8     1   0.15 1  1
}
set pair_fingers 80
set unit_side 11        ;# um, one cap_mim_m3_1 unit of CC
set cc_units 2
set rz_width 1.41
set rz_length 7

set pitch 0.64           ;# riser pitch on metal3
set dnw_gap 0.5          ;# pair guard ring to the inside of the deep n-well ring
set nwell_clear 4.5      ;# other n-wells to the deep n-well

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stack {layers x y half {half_y ""}} {
    if {$half_y eq ""} {set half_y $half}
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half_y}] [expr {$x + $half}] [expr {$y + $half_y}]
    }
}

proc label_at {net layer x y {index 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$index > 0} {port $net make $index}
}

# Via1 on a vertical metal1 line: metal1 and metal2 reach past it above and below
proc via1_on_line {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    stack via1 $x $y 0.13
}

# Gate contact pad grown to the least metal1 area, with via1 on it unless bare
proc pad {x y {bare 0}} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    if {!$bare} {stack via1 $x $y 0.13}
}

# Metal3 risers are collected by name and drawn at the end, from their lowest to their
# highest tap
proc riser {name x {width 0.34}} {
    global risers
    dict set risers $name [dict create x $x width $width taps {}]
}

proc rx {name} {
    global risers
    dict get $risers $name x
}

proc tap {name y {half 0.15}} {
    global risers
    dict with risers $name {
        lappend taps [expr {$y - $half}] [expr {$y + $half}]
    }
}

proc draw_risers {} {
    global risers
    dict for {name riser} $risers {
        dict with riser {
            if {[llength $taps] < 4} {error "riser $name has fewer than two taps"}
            set half [expr {$width / 2.0}]
            set low [tcl::mathfunc::min {*}$taps]
            set high [tcl::mathfunc::max {*}$taps]
            set reach [expr {$high - $low < 0.6 ? 0.25 : 0.1}]
            rect m3 [expr {$x - $half}] [expr {$low - $reach}] [expr {$x + $half}] [expr {$high + $reach}]
        }
    }
}

# Metal2 line at y from the leftmost to the rightmost of xs and the risers, with via2 on
# each riser
proc m2_line {y width xs risers {reach 0.13}} {
    set left [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
    foreach name $risers {
        set left [expr {min($left, [rx $name] - 0.22)}]
        set right [expr {max($right, [rx $name] + 0.22)}]
    }
    set half [expr {$width / 2.0}]
    rect m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    set cut [expr {max(0.14, $half - 0.05)}]
    foreach name $risers {
        stack via2 [rx $name] $y 0.14 $cut
        tap $name $y $cut
    }
}

# Metal4 line at y across the risers, with via3 on each
proc link {y width risers {left ""} {right ""}} {
    set xs [lmap name $risers {rx $name}]
    if {$left eq ""} {set left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]}
    if {$right eq ""} {set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]}
    set half [expr {$width / 2.0}]
    rect m4 $left [expr {$y - $half}] $right [expr {$y + $half}]
    set cut [expr {max(0.16, $half - 0.1)}]
    foreach name $risers {
        stack via3 [rx $name] $y 0.16 $cut
        tap $name $y $cut
    }
}


# DEVICE GEOMETRY
# Stripe, finger and row positions follow the kit's generator: finger pitch l + 0.29,
# rows w + 1.09 (nfet) or w + 1.18 (pfet) apart, guard ring centre 0.57 past the outer
# stripes and 0.785 (nfet) or 0.83 (pfet) past the outer diffusion.
proc measure {name} {
    global sizes
    foreach {key device w l nf m} $sizes {
        if {$key eq $name} break
    }
    set p [string match p* $device]
    set step [expr {$l + 0.29}]
    set dy [expr {$w + ($p ? 1.18 : 1.09)}]
    dict create device $device w $w l $l nf $nf m $m step $step dy $dy \
        pad [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}] \
        ring_x [expr {$nf * $step / 2.0 + 0.57}] \
        ring_y [expr {($m - 1) * $dy / 2.0 + $w / 2.0 + ($p ? 0.83 : 0.785)}] \
        well [expr {$p ? 0.265 : 0.085}]
}

proc size {name key} {
    dict get [measure $name] $key
}

proc place {name x y} {
    global geo
    set d [measure $name]
    dict set d x $x
    dict set d y $y
    dict set geo $name $d
    dict with d {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf m $m \
            viagl 100 viagr 100]
    }
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    flatten -doinplace $name
}

proc g {name key} {
    global geo
    dict get $geo $name $key
}

proc stripe_x {name k} {
    expr {[g $name x] + ($k - [g $name nf] / 2.0) * [g $name step]}
}

proc finger_x {name f} {
    expr {[g $name x] + ($f + 0.5 - [g $name nf] / 2.0) * [g $name step]}
}

proc row_y {name r} {
    expr {[g $name y] + ($r - ([g $name m] - 1) / 2.0) * [g $name dy]}
}

proc rows {name} {
    set list {}
    for {set r 0} {$r < [g $name m]} {incr r} {lappend list $r}
    return $list
}

proc stripes {name parity} {
    set list {}
    for {set k $parity} {$k <= [g $name nf]} {incr k 2} {lappend list $k}
    return $list
}

proc fingers {name} {
    set list {}
    for {set f 0} {$f < [g $name nf]} {incr f} {lappend list $f}
    return $list
}

proc ring_side {name side} {
    expr {[g $name x] + $side * [g $name ring_x]}
}

# Riser k places from a guard ring side
proc beside {name side k} {
    expr {[ring_side $name $side] + $side * ($k + 1) * $::pitch}
}

# DEVICE WIRING
# Source and drain straps on metal2 across each row, via1 on every stripe of the net. With
# body set, the strap also takes the guard ring on each side it crosses.
proc strap {name rows list offset width risers {body 0}} {
    foreach r $rows {
        set y [expr {[row_y $name $r] + $offset}]
        set xs {}
        foreach k $list {
            set x [stripe_x $name $k]
            via1_on_line $x $y
            lappend xs $x
        }
        if {$body} {
            foreach riser $risers {
                set side [expr {[rx $riser] > [g $name x] ? 1 : -1}]
                via1_on_line [ring_side $name $side] $y
            }
        }
        m2_line $y $width $xs $risers
    }
}

# Gate bar on metal2 along one row of contact pads (side 1 above the row, -1 below)
proc gate_bar {name r side list risers} {
    set y [expr {[row_y $name $r] + $side * [g $name pad]}]
    set xs {}
    foreach f $list {
        set x [finger_x $name $f]
        pad $x $y
        lappend xs $x
    }
    m2_line $y 0.3 $xs $risers 0.22
}

proc gates {name risers} {
    foreach r [rows $name] {
        foreach side {1 -1} {gate_bar $name $r $side [fingers $name] $risers}
    }
}

# Guard ring to a riser on metal2, at y
proc ring_tap {name side y riser} {
    set x [ring_side $name $side]
    via1_on_line $x $y
    m2_line $y 0.3 [list $x] [list $riser]
}

# One-row device with its source riser on the left and its drain and gate risers on the
# right
proc single {name x y source drain gate} {
    place $name $x $y
    riser $name.s [beside $name -1 0]
    riser $name.d [beside $name 1 0]
    riser $name.g [beside $name 1 1]
    set offset [expr {[g $name nf] > 1 ? [g $name w] / 4.0 : 0}]

    strap $name {0} [stripes $name 0] $offset 0.3 [list $name.s] 1
    strap $name {0} [stripes $name 1] [expr {-$offset}] 0.3 [list $name.d]
    gates $name [list $name.g]
}

cellname create ota
load ota

# FLOORPLAN
# The pair sits in its deep n-well at the centre with the tail device below it. The folding
# sources and the cascodes stand in a column on each side (M1's side on the left) beyond a
# channel of metal3 risers. The mirror sits below the tail, CC and RZ to its right, and the
# power-down switches above the left column under the bias tracks.
set pair_ring_x [size pair ring_x]
set dnw_x [expr {$pair_ring_x + 0.085 + $dnw_gap + 1.03}]
set dnw_y [expr {[size pair ring_y] + 0.085 + $dnw_gap + 1.03}]
set dnw_top [expr {$dnw_y + 0.4}]

set mt_y [expr {-$dnw_top - 1.0 - [size MT ring_y] - 0.085}]

# Channel risers on each side, from the centre outwards
set channel {tail vss nbias gate drain cascode cgate cbody ncas pd}
set channel_start [expr {max($pair_ring_x, [size MT ring_x]) + 0.085 + 0.47}]
set index 0
foreach name $channel {
    set lane($name) [expr {$channel_start + $index * $pitch}]
    incr index
}
foreach name {tail vss nbias gate drain cascode cgate cbody} {
    foreach side {-1 1} {riser ${name}_$side [expr {$side * $lane($name)}]}
}
riser ncas_-1 [expr {-$lane(ncas)}]
riser pd_-1 [expr {-$lane(pd)}]

# Columns: inner guard rings clear of the channel and of the deep n-well
set column [expr {max($lane(pd) + 0.17 + 0.4 + 0.085, $dnw_x + $nwell_clear + 0.265)}]

# MP1 and MP2 are drawn in two parts each, so that no p-diffusion lies 15 um or more from an
# n-tap. Their n-wells and the cascode's touch.
set column_y {}
set y $dnw_top
foreach part {MP1a MP1b MC1} {
    set half [expr {[size $part ring_y] + 0.265}]
    dict set column_y $part [expr {$y - $half}]
    set y [expr {$y - 2 * $half}]
}
set column_bottom $y

# PAIR
# Each row has groups of two fingers around a drain stripe, alternating between M1 and M2 and
# swapped in the other row, with a dummy finger at each end whose gate and both sides are on
# tail. Group g has drain stripe 2g + 2.
place pair 0 0

proc pair_net {row f} {
    expr {(($f - 1) / 2 + $row) % 2 ? "b" : "a"}
}

set tail_stripes {0}
for {set k 1} {$k <= $pair_fingers + 1} {incr k 2} {lappend tail_stripes $k}
lappend tail_stripes [expr {$pair_fingers + 2}]
foreach r {0 1} {
    set outer [expr {$r ? 1 : -1}]
    set drains {a {} b {}}
    set gate {a {} b {}}
    for {set f 1} {$f <= $pair_fingers} {incr f} {
        dict lappend gate [pair_net $r $f] $f
    }
    for {set k 2} {$k <= $pair_fingers} {incr k 2} {
        dict lappend drains [pair_net $r [expr {$k - 1}]] $k
    }

    # tail along the middle of the row, M1's drains on the outer side, M2's on the inner side
    strap pair $r $tail_stripes 0 0.8 {tail_-1 tail_1} 1
    strap pair $r [dict get $drains a] [expr {$outer * 1.6}] 0.8 {drain_-1}
    strap pair $r [dict get $drains b] [expr {-$outer * 1.6}] 0.8 {drain_1}

    # every pad grown, M1's gates taken from the outer ones and M2's from the inner ones
    foreach side {1 -1} {
        set y [expr {[row_y pair $r] + $side * [g pair pad]}]
        foreach f [fingers pair] {pad [finger_x pair $f] $y 1}
    }
    gate_bar pair $r $outer [dict get $gate a] {gate_-1}
    gate_bar pair $r [expr {-$outer}] [dict get $gate b] {gate_1}

    # dummy gate: outer pad to the end stripe on metal1
    foreach {f k} [list 0 0 [expr {$pair_fingers + 1}] [expr {$pair_fingers + 2}]] {
        set y [expr {[row_y pair $r] + $outer * [g pair pad]}]
        set edge [expr {[row_y pair $r] + $outer * 2.3}]
        set xs [stripe_x pair $k]
        set xf [finger_x pair $f]
        rect m1 [expr {$xs - 0.115}] [expr {min($y, $edge)}] [expr {$xs + 0.115}] [expr {max($y, $edge)}]
        rect m1 [expr {min($xs, $xf) - 0.18}] [expr {$y - 0.13}] [expr {max($xs, $xf) + 0.18}] [expr {$y + 0.13}]
    }
}

# Deep n-well with its n-well ring, tied to vdd along the top
box values -${dnw_x}um -${dnw_y}um ${dnw_x}um ${dnw_y}um
sky130::deep_nwell_draw
set ring_top [expr {$dnw_y + 0.03}]
rect m1 [expr {-$dnw_x + 2.0}] [expr {$ring_top - 0.145}] [expr {$dnw_x - 2.0}] [expr {$ring_top + 0.145}]
rect mcon [expr {-$dnw_x + 2.1}] [expr {$ring_top - 0.085}] [expr {$dnw_x - 2.1}] [expr {$ring_top + 0.085}]
foreach x {-20 0 20} {
    riser well_$x $x
    stack {m1 m2} $x $ring_top 0.2
    stack via1 $x $ring_top 0.13
    stack via2 $x $ring_top 0.14
    tap well_$x $ring_top
}

# TAIL
place MT 0 $mt_y
strap MT [rows MT] [stripes MT 1] -0.5 0.3 {tail_-1 tail_1}
strap MT [rows MT] [stripes MT 0] 0.5 0.3 {vss_-1 vss_1} 1
gates MT {nbias_-1 nbias_1}

# FOLDING SOURCES AND CASCODES
foreach side {-1 1} source {MP1 MP2} cascode {MC1 MC2} {
    foreach part {a b} {
        set name $source$part
        place $name [expr {$side * ($column + [size MP1a ring_x])}] [dict get $column_y MP1$part]
        if {$part eq "a"} {
            riser vdd_$side [beside $name $side 0]
            riser pbias_$side [beside $name $side 1]
        }
        strap $name [rows $name] [stripes $name 1] -1.25 0.3 [list drain_$side]
        strap $name [rows $name] [stripes $name 0] 1.25 0.3 [list vdd_$side] 1
        gates $name [list pbias_$side]
    }

    place $cascode [expr {$side * ($column + [size MC1 ring_x])}] [dict get $column_y MC1]
    strap $cascode [rows $cascode] [stripes $cascode 0] 1.25 0.3 [list drain_$side]
    strap $cascode [rows $cascode] [stripes $cascode 1] -1.25 0.3 [list cascode_$side]
    gates $cascode [list cgate_$side]
    ring_tap $cascode [expr {-$side}] [row_y $cascode 0] cbody_$side
}

# MIRROR
# MN3 and MN1 left of the centre, MN2 and MN4 right of it, each pair sharing its middle
# riser (ya, yb)
set bottom_y [expr {$column_bottom - 6.7}]
foreach side {-1 1} cascode {MN3 MN4} mirror {MN1 MN2} middle {ya yb} {
    place $mirror [expr {$side * ([size MN1 ring_x] + 3 * $pitch)}] $bottom_y
    riser $middle [beside $mirror $side 0]
    riser mirror_vss_$side [beside $mirror [expr {-$side}] 0]
    riser mirror_gate_$side [beside $mirror [expr {-$side}] 1]
    set w [g $mirror w]
    strap $mirror {0} [stripes $mirror 1] [expr {-$w / 4.0}] 0.3 [list $middle]
    strap $mirror {0} [stripes $mirror 0] [expr {$w / 4.0}] 0.3 [list mirror_vss_$side] 1
    gates $mirror [list mirror_gate_$side]

    place $cascode [expr {[rx $middle] + $side * (0.64 + [size MN3 ring_x])}] $bottom_y
    riser cascode_drain_$side [beside $cascode $side 0]
    riser cascode_gate_$side [beside $cascode $side 1]
    riser cascode_body_$side [beside $cascode $side 2]
    set w [g $cascode w]
    strap $cascode {0} [stripes $cascode 0] [expr {$w / 4.0}] 0.3 [list $middle]
    strap $cascode {0} [stripes $cascode 1] [expr {-$w / 4.0}] 0.3 [list cascode_drain_$side]
    gates $cascode [list cascode_gate_$side]
    ring_tap $cascode $side $bottom_y cascode_body_$side
}

# MD5 holds xa low in power-down, left of MN3
single MD5 [expr {[rx cascode_body_-1] - 0.64 - 1.28 - [size MD5 ring_x]}] $bottom_y vss xa pd

# COMPENSATION
# RZ stands between MN4 and the channel, CC under the right column
set rz_x [expr {([rx cascode_body_1] + $lane(tail)) / 2.0}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w $rz_width l $rz_length viagl 100]
getcell $cell child 0 0 parent ${rz_x}um ${bottom_y}um
identify RZ
flatten -doinplace RZ
# terminal centres and guard ring side of the generator's 1.41 um resistor
set rz_end [expr {$rz_length / 2.0 + 0.995}]
foreach {name y} [list cz_rz [expr {$bottom_y + $rz_end}] out_rz [expr {$bottom_y - $rz_end}]] {
    riser $name $rz_x
    stack {m1 m2} $rz_x $y 0.3
    stack via1 $rz_x $y 0.13
    stack via2 $rz_x $y 0.14
    tap $name $y
}
set rz_ring [expr {$rz_x - $rz_width / 2.0 - 0.565}]
via1_on_line $rz_ring $bottom_y
m2_line $bottom_y 0.3 [list $rz_ring] {cascode_body_1}

# unit pitch and half width of the generator's row of units
set cc_pitch [expr {$unit_side + 3.06}]
set cc_half [expr {$cc_units * $cc_pitch / 2.0 - 0.6}]
set cc_x [expr {$lane(pd) + 0.17 + 0.3 + $cc_half}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side nx $cc_units ny 1]
getcell $cell child 0 0 parent ${cc_x}um ${bottom_y}um
identify CC
flatten -doinplace CC

# POWER-DOWN SWITCHES
# name source drain gate, in a row above the left column
set pd_y [expr {$dnw_top + 1.27 + [size MD3 ring_y] + 0.265}]
set x [expr {-$column - 2 * [size MP1a ring_x] + 2.5}]
foreach {name source drain gate} {
    MD3 vdd pbias pdb
    MD4 vdd pcas  pdb
    MI1 vdd pdb   pd
    MI2 vss pdb   pd
    MD1 vss nbias pd
    MD2 vss ncas  pd
} {
    single $name $x $pd_y $source $drain $gate
    foreach pin {s d g} net [list $source $drain $gate] {dict lappend track_taps $net $name.$pin}
    set x [expr {$x + 4.5}]
}

# TRACKS
# Bias, power-down and supply tracks on metal4 across the top, vss again along the bottom
set left [expr {[rx pbias_-1] - 0.6}]
set right [expr {max([rx pbias_1] + 0.6, $cc_x + $cc_half + 0.3)}]
dict lappend track_taps pd pd_-1
dict lappend track_taps nbias nbias_-1 nbias_1
dict lappend track_taps ncas ncas_-1
dict lappend track_taps pcas cgate_-1 cgate_1
dict lappend track_taps pbias pbias_-1 pbias_1
dict lappend track_taps vss vss_-1 vss_1
dict lappend track_taps vdd vdd_-1 vdd_1 cbody_-1 cbody_1 well_-20 well_0 well_20
set y [expr {$pd_y + [size MD3 ring_y] + 0.8}]
foreach {net width} {pd 0.4 pdb 0.4 nbias 0.4 ncas 0.4 pcas 0.4 pbias 0.4 vss 1.0 vdd 2.0} {
    set y [expr {$y + $width / 2.0}]
    link $y $width [dict get $track_taps $net] $left $right
    set track($net) $y
    set y [expr {$y + $width / 2.0 + 0.5}]
}

set vss_y [expr {$bottom_y - $unit_side / 2.0 - 1.6}]
link $vss_y 2.0 {vss_-1 vss_1 mirror_vss_-1 mirror_vss_1 cascode_body_-1 cascode_body_1 MD5.s} $left $right

# LOCAL LINKS
set xa_y [expr {$column_bottom + 2.3}]
link $xa_y 0.4 {cascode_-1 MD5.d cascode_drain_-1 mirror_gate_-1 mirror_gate_1}
link [expr {$xa_y - 1.0}] 0.4 {ncas_-1 cascode_gate_-1 cascode_gate_1}
link [expr {$xa_y - 2.0}] 0.4 {pd_-1 MD5.g}
link [expr {$bottom_y - $rz_end}] 0.4 {cascode_drain_1 out_rz cascode_1}

# CC plates: top plates up to the cz line, bottom plate strips down to vss
set cz_y [expr {$bottom_y + $unit_side / 2.0 + 0.7}]
for {set i 0} {$i < $cc_units} {incr i} {
    set plate [expr {$cc_x - $cc_half + 0.2 + $unit_side / 2.0 + $i * $cc_pitch}]
    set strip [expr {$cc_x - $cc_half + $unit_side + 1.6 + $i * $cc_pitch}]
    rect m4 [expr {$plate - 0.26}] [expr {$bottom_y + $unit_side / 2.0 - 0.5}] [expr {$plate + 0.26}] [expr {$cz_y + 0.2}]
    rect m4 [expr {$strip - 0.24}] [expr {$vss_y}] [expr {$strip + 0.24}] [expr {$bottom_y - $unit_side / 2.0 + 0.1}]
}
link $cz_y 0.4 {cz_rz} [expr {$rz_x - 0.3}] [expr {$plate + 0.26}]

draw_risers

# PORTS
set index 1
label_at inp m3 [rx gate_-1] 0 $index
label_at inn m3 [rx gate_1] 0 [incr index]
label_at out m4 [rx cascode_1] [expr {$bottom_y - $rz_end}] [incr index]
foreach net {nbias pbias ncas pcas pd} {
    label_at $net m4 [expr {$left + 0.2}] $track($net) [incr index]
}
label_at vdd m4 [expr {$left + 0.2}] $track(vdd) [incr index]
label_at vss m4 [expr {$left + 0.2}] $vss_y [incr index]

# inner nets, for reading the extracted netlist
label_at tail m3 [rx tail_-1] 0
label_at fa m3 [rx drain_-1] [row_y MP1a 0]
label_at fb m3 [rx drain_1] [row_y MP2a 0]
label_at xa m4 [rx cascode_-1] $xa_y
label_at ya m3 [rx ya] $bottom_y
label_at yb m3 [rx yb] $bottom_y
label_at cz m4 [rx cz_rz] $cz_y
label_at pdb m4 [expr {$left + 0.2}] $track(pdb)

gds write build/layout/ota.gds
quit -noprompt
