# SIZES
set unit_side 15.8      ;# um, one C_u of cap_mim_m3_1
set cs_units 42
set columns 7
set pitch_x 26
set pitch_y [expr {$unit_side + 2.0}]

# name device w l nf source drain gate body; w is per finger
set switches {
    I0P pfet_01v8     1   0.15 1 vdd g0b g0  vdd
    I0N nfet_01v8     0.5 0.15 1 vss g0b g0  vss
    P1N nfet_01v8     2   0.15 1 vss f1  g0b vss
    S1N nfet_01v8_lvt 4   0.15 2 out f1  g0  vss
    S1P pfet_01v8_lvt 4   0.35 4 out f1  g0b vdd
    S2P pfet_01v8_lvt 4   0.35 8 out f2  g1b vdd
    S2N nfet_01v8_lvt 4   0.15 4 out f2  g1  vss
    P2N nfet_01v8     4   0.15 1 vss f2  g1b vss
    I1N nfet_01v8     0.5 0.15 1 vss g1b g1  vss
    I1P pfet_01v8     1   0.15 1 vdd g1b g1  vdd
}
set finger_pitch {nfet_01v8_lvt 0.48 pfet_01v8_lvt 0.64 nfet_01v8 0.44 pfet_01v8 0.44}

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc stack {layers x y half} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc via4_at {x y} {
    stack via4 $x $y 0.59
}

# Via1 on a vertical metal1 line: metal1 and metal2 reach past it above and below
proc via1_on_line {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    stack via1 $x $y 0.13
}

# Vertical metal3 riser from a strap at y to a bus
proc riser {x y net} {
    global bus_y bus_x
    dict lappend bus_x $net $x
    lassign [dict get $bus_y $net] bottom top
    rect m3 [expr {$x - 0.17}] [expr {min($y, $bottom) - 0.17}] [expr {$x + 0.17}] [expr {max($y, $top) + 0.17}]
    stack via2 $x $y 0.14
    stack via3 $x [expr {($bottom + $top) / 2.0}] 0.16
}

proc pin {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port $name make $index
}

# UNIT PLAN
# Odd rows and columns, so C_S takes the centre cell and pairs every other cell about it.
# The C_F units sit around the centre: out and f1 left and right, the two f2 units above
# and below.
set rows [expr {($cs_units + 4 + $columns - 1) / $columns}]
if {$rows % 2 == 0} {incr rows}
set centre_row [expr {($rows + 1) / 2}]
set centre_column [expr {($columns + 1) / 2}]

set plan [dict create]
dict set plan $centre_row,[expr {$centre_column - 1}] out
dict set plan $centre_row,[expr {$centre_column + 1}] f1
dict set plan [expr {$centre_row - 1}],$centre_column f2
dict set plan [expr {$centre_row + 1}],$centre_column f2
set left $cs_units
if {$cs_units % 2} {
    dict set plan $centre_row,$centre_column cs
    incr left -1
} else {
    dict set plan $centre_row,$centre_column spare
}

set pairs {}
for {set r 1} {$r <= $rows} {incr r} {
    for {set c 1} {$c <= $columns} {incr c} {
        set dr [expr {$r - $centre_row}]
        set dc [expr {$c - $centre_column}]
        if {$dr < 0 || ($dr == 0 && $dc < 0)} {
            lappend pairs [list [expr {$dr * $dr + $dc * $dc}] $r $c]
        }
    }
}
foreach pair [lsort -integer -index 0 $pairs] {
    lassign $pair distance r c
    if {[dict exists $plan $r,$c]} continue
    set kind [expr {$left > 0 ? "cs" : "spare"}]
    dict set plan $r,$c $kind
    dict set plan [expr {2 * $centre_row - $r}],[expr {2 * $centre_column - $c}] $kind
    if {$left > 0} {incr left -2}
}
for {set r 0} {$r <= $rows + 1} {incr r} {
    for {set c 0} {$c <= $columns + 1} {incr c} {
        if {![dict exists $plan $r,$c]} {dict set plan $r,$c ring}
    }
}

# UNIT GEOMETRY
# Offsets from a unit's origin, as the generator draws it
set capm_left [expr {0.2 - ($unit_side + 1.86) / 2.0}]
set top_left [expr {$capm_left + 0.195}]
set top_right [expr {$capm_left + $unit_side - 0.195}]
set strip_left [expr {$capm_left + $unit_side + 1.16}]
set strip_right [expr {$strip_left + 0.48}]
set plate_half [expr {$unit_side / 2.0 - 0.2}]

# Column lines on metal5: inn over the top plates, rx over the bottom contacts, and the
# switched plate in the channel next to rx, as far from the next column's inn line as it was.
# Every top plate is on inn, so the metal3 plates that face the substrate are on rx (C_S and
# the spares) or on a feedback plate, never on the summing node.
set inn_pad [expr {$top_left + 1.625}]
set rx_pad [expr {$strip_right + 0.78}]
set plate_pad [expr {$rx_pad + 3.2}]
set inn_line [list [expr {$inn_pad - 0.8}] [expr {$inn_pad + 0.8}]]
set rx_line [list [expr {$rx_pad - 0.8}] [expr {$rx_pad + 0.8}]]
set plate_line [list [expr {$plate_pad - 0.8}] [expr {$plate_pad + 0.8}]]

# Magic can't stack via4 on the MiM contact, so a top plate reaches metal5 through a pad
# in the gap above its unit.
proc top_pad {x y} {
    global plate_half
    rect m4 [expr {$x - 0.59}] [expr {$y + $plate_half - 0.3}] [expr {$x + 0.59}] [expr {$y + $plate_half + 0.61}]
    via4_at $x [expr {$y + $plate_half + 1.2}]
}

# UNIT ARRAY
cellname create cap_bank
load cap_bank
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit_side l $unit_side]

dict for {place kind} $plan {
    lassign [split $place ,] r c
    set x [expr {$c * $pitch_x}]
    set y [expr {$r * $pitch_y}]
    getcell $unit child 0 0 parent ${x}um ${y}um
    identify unit_${r}_$c
    flatten -doinplace unit_${r}_$c
    switch $kind {
        cs {
            top_pad [expr {$x + $inn_pad}] $y
            rect m4 [expr {$x + $strip_right}] [expr {$y - 0.59}] [expr {$x + $rx_pad}] [expr {$y + 0.59}]
            via4_at [expr {$x + $rx_pad}] $y
        }
        out - f1 - f2 {
            top_pad [expr {$x + $inn_pad}] $y
            rect m4 [expr {$x + $strip_right}] [expr {$y - 0.59}] [expr {$x + $plate_pad}] [expr {$y + 0.59}]
            via4_at [expr {$x + $plate_pad}] $y
        }
        spare {
            # a spare unit inside the array is shorted and tied to rx
            rect m4 [expr {$x + $top_right}] [expr {$y - $plate_half}] [expr {$x + $strip_left}] [expr {$y + $plate_half}]
            rect m4 [expr {$x + $strip_right}] [expr {$y - 0.59}] [expr {$x + $rx_pad}] [expr {$y + 0.59}]
            via4_at [expr {$x + $rx_pad}] $y
        }
        ring {
            rect m4 [expr {$x + $top_right}] [expr {$y - $plate_half}] [expr {$x + $strip_left}] [expr {$y + $plate_half}]
        }
    }
}

# COLUMN LINES AND TOP BUSES
# Bus heights count from the top edge of the dummy ring's metal3, so that they stay clear of
# it whatever the unit size.
set ring_top [expr {($rows + 1) * $pitch_y + $unit_side / 2.0 + 0.2}]
set inn_bus [list [expr {$ring_top + 1.3}] [expr {$ring_top + 3.5}]]
set rx_bus [list [expr {$ring_top + 5.1}] [expr {$ring_top + 8.1}]]
for {set c 1} {$c <= $columns} {incr c} {
    set x [expr {$c * $pitch_x}]
    set bottom [expr {$pitch_y - $unit_side / 2.0 - 0.5}]
    rect m5 [expr {$x + [lindex $inn_line 0]}] $bottom [expr {$x + [lindex $inn_line 1]}] [lindex $inn_bus 1]
    rect m5 [expr {$x + [lindex $rx_line 0]}] $bottom [expr {$x + [lindex $rx_line 1]}] [lindex $rx_bus 1]
    via4_at [expr {$x + $inn_pad}] [expr {[lindex $inn_bus 0] + 1.1}]
}
set bus_left [expr {$pitch_x + [lindex $inn_line 0]}]
set bus_right [expr {$columns * $pitch_x + [lindex $rx_line 1]}]
rect m4 $bus_left [lindex $inn_bus 0] $bus_right [lindex $inn_bus 1]
rect m5 $bus_left [lindex $rx_bus 0] $bus_right [lindex $rx_bus 1]

# DUMMY RING
# Each dummy has its plates joined. The ring rows join across the channels and the ring
# columns strip to strip, so the whole ring is one metal4 net, taken down to vss.
for {set c 0} {$c <= $columns} {incr c} {
    foreach r [list 0 [expr {$rows + 1}]] {
        set x [expr {$c * $pitch_x}]
        rect m4 [expr {$x + $strip_right}] [expr {$r * $pitch_y - 2.0}] [expr {$x + $pitch_x + $top_left}] [expr {$r * $pitch_y + 2.0}]
    }
}
for {set r 0} {$r <= $rows} {incr r} {
    foreach c [list 0 [expr {$columns + 1}]] {
        set x [expr {$c * $pitch_x}]
        rect m4 [expr {$x + $strip_left}] [expr {$r * $pitch_y}] [expr {$x + $strip_right}] [expr {($r + 1) * $pitch_y}]
    }
}

# SWITCHES
# Horizontal buses on metal4, above and below the row, from the bottom edge of the ring
set floor [expr {-$plate_half - 0.4}]
set bus_y {}
foreach {net span} {
    out {-4.3 -2.9}  f2 {-6.3 -4.9}  f1 {-8.3 -6.9}
    g0 {-20.3 -19.3}  g0b {-21.8 -20.8}  g1 {-23.3 -22.3}  g1b {-24.8 -23.8}
    vdd {-26.8 -25.3}  vss {-28.8 -27.3}
} {
    dict set bus_y $net [lmap edge $span {expr {$floor + $edge}}]
}
set switch_y [expr {$floor - 14.3}]
set channel 1.78         ;# two risers and their spacing on each side of a ring

set row_width 0
foreach {name device w l nf source drain gate body} $switches {
    set row_width [expr {$row_width + $nf * [dict get $finger_pitch $device] + 1.23 + 2 * $channel}]
}
set x [expr {(($columns + 1) * $pitch_x - $row_width) / 2.0}]
foreach {name device w l nf source drain gate body} $switches {
    set pitch [dict get $finger_pitch $device]
    set ring [expr {$nf * $pitch / 2.0 + 0.615}]
    set x [expr {$x + $ring + $channel}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf \
        viagl 100 viagr 100]
    getcell $cell child 0 0 parent ${x}um ${switch_y}um
    identify $name
    flatten -doinplace $name

    # straps
    set y_source [expr {$nf > 1 ? $switch_y + $w / 4.0 : $switch_y}]
    set y_drain [expr {$nf > 1 ? $switch_y - $w / 4.0 : $switch_y}]
    set left_riser [expr {$x - $ring - 0.64}]
    set right_riser [expr {$x + $ring + 0.64}]
    for {set k 0} {$k <= $nf} {incr k} {
        via1_on_line [expr {$x + ($k - $nf / 2.0) * $pitch}] [expr {$k % 2 ? $y_drain : $y_source}]
    }
    set first_drain [expr {$x + (1 - $nf / 2.0) * $pitch}]
    set last_source [expr {$x + (($nf - $nf % 2) - $nf / 2.0) * $pitch}]
    rect m2 [expr {$left_riser - 0.22}] [expr {$y_source - 0.15}] [expr {$last_source + 0.13}] [expr {$y_source + 0.15}]
    rect m2 [expr {$first_drain - 0.13}] [expr {$y_drain - 0.15}] [expr {$right_riser + 0.22}] [expr {$y_drain + 0.15}]
    riser $left_riser $y_source $source
    riser $right_riser $y_drain $drain

    # gate bars, joined through the gate riser
    set pad [expr {$w / 2.0 + ([string match p* $device] ? 0.32 : 0.275)}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set gate_riser [expr {$right_riser + 0.64}]
    foreach side {1 -1} {
        set fingers {}
        for {set k 0} {$k < $nf} {incr k} {
            if {!$alternate || ($side == 1) == ($k % 2 == 1)} {
                lappend fingers [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
            }
        }
        set y_pad [expr {$switch_y + $side * $pad}]
        rect m1 [expr {[lindex $fingers 0] - 0.16}] [expr {$y_pad - 0.13}] [expr {[lindex $fingers end] + 0.25}] [expr {$y_pad + 0.13}]
        stack via1 [lindex $fingers end] $y_pad 0.13
        rect m2 [expr {[lindex $fingers end] - 0.16}] [expr {$y_pad - 0.15}] [expr {$gate_riser + 0.22}] [expr {$y_pad + 0.15}]
        stack via2 $gate_riser $y_pad 0.14
    }
    rect m3 [expr {$gate_riser - 0.17}] [expr {$switch_y - $pad - 0.17}] [expr {$gate_riser + 0.17}] [expr {$switch_y + $pad + 0.17}]
    riser $gate_riser [expr {$switch_y - $pad}] $gate

    # body through the guard ring
    set body_riser [expr {$left_riser - 0.64}]
    set y_body [expr {$y_source - 0.7}]
    via1_on_line [expr {$x - $ring}] $y_body
    rect m2 [expr {$body_riser - 0.22}] [expr {$y_body - 0.15}] [expr {$x - $ring + 0.13}] [expr {$y_body + 0.15}]
    riser $body_riser $y_body $body

    set x [expr {$x + $ring + $channel}]
}

# PLATE LINES DOWN TO THEIR BUSES
foreach {column net} [list [expr {$centre_column - 1}] out $centre_column f2 [expr {$centre_column + 1}] f1] {
    set x [expr {$column * $pitch_x}]
    lassign [dict get $bus_y $net] bottom top
    set highest 0
    dict for {place kind} $plan {
        lassign [split $place ,] r c
        if {$kind eq $net && $r > $highest} {set highest $r}
    }
    rect m5 [expr {$x + [lindex $plate_line 0]}] [expr {$bottom - 0.2}] [expr {$x + [lindex $plate_line 1]}] [expr {$highest * $pitch_y + 1.0}]
    via4_at [expr {$x + $plate_pad}] [expr {($bottom + $top) / 2.0}]
    dict lappend bus_x $net [expr {$x + $plate_pad}]
}

# RING TO VSS
lassign [dict get $bus_y vss] bottom top
foreach c [list 0 [expr {$columns + 1}]] {
    set x [expr {$c * $pitch_x + $strip_right + 0.4}]
    rect m4 [expr {$x - 0.88}] [expr {$floor - 1.3}] [expr {$x - 0.4}] 0
    rect m4 [expr {$x - 0.88}] [expr {$floor - 1.3}] [expr {$x + 0.59}] [expr {$floor - 0.12}]
    via4_at $x [expr {$floor - 0.71}]
    rect m5 [expr {$x - 0.81}] $bottom [expr {$x + 0.81}] $floor
    via4_at $x [expr {($bottom + $top) / 2.0}]
    dict lappend bus_x vss $x
}

# BUSES AND PORTS
# Each lower bus runs from its first tap to its last, and the ports reach the left edge
set port_edge -6.0
dict for {net span} $bus_y {
    set taps [lsort -real [dict get $bus_x $net]]
    set left [expr {$net in {out g0 g1 vdd vss} ? $port_edge : [lindex $taps 0] - 1.0}]
    rect m4 $left [lindex $span 0] [expr {[lindex $taps end] + 1.0}] [lindex $span 1]
}

set middle [expr {($columns + 1) * $pitch_x / 2.0}]
pin rx m5 $middle [expr {[lindex $rx_bus 0] + 1.5}] 1
pin inn m4 $middle [expr {[lindex $inn_bus 0] + 1.1}] 2
set index 3
foreach net {out g0 g1 vdd vss} {
    lassign [dict get $bus_y $net] bottom top
    pin $net m4 $port_edge [expr {($bottom + $top) / 2.0}] $index
    incr index
}

# inner nets, for reading the extracted netlist
foreach net {f1 f2 g0b g1b} {
    lassign [dict get $bus_y $net] bottom top
    set x [lindex [lsort -real [dict get $bus_x $net]] 0]
    box values ${x}um [expr {($bottom + $top) / 2.0}]um ${x}um [expr {($bottom + $top) / 2.0}]um
    label $net c m4
}

gds write build/layout/cap_bank.gds
quit -noprompt
