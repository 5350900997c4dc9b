# SIZES
# name device w l nf source drain gate body; w is per finger
set switches {
    DN nfet_01v8_lvt 4 0.15 2 inn inn rstb vss
    SN nfet_01v8_lvt 4 0.15 4 out inn rst  vss
    SP pfet_01v8_lvt 4 0.35 8 out inn rstb vdd
    DP pfet_01v8_lvt 4 0.35 4 inn inn rst  vdd
}
set pseudo_w 1          ;# MA and MB share their middle diffusion
set pseudo_l 0.35
set finger_pitch {nfet_01v8_lvt 0.48 pfet_01v8_lvt 0.64}

# Source and drain metal cover opposite halves of the stripes. That halves the switch's
# inn to out coupling, which adds to C_F (3.8 against 7.2 fF), for about 5 ohm more
# on-resistance.
set coverage {viasrc +50 viadrn -50}

# Horizontal buses on metal4, clear of the tallest device. inn runs alone above the row,
# because whatever couples it to out adds to the feedback capacitor.
set half_height [expr {[tcl::mathfunc::max {*}[lmap {name device w l nf s d g b} $switches {set w}]] / 2.0}]
set bus_y {}
foreach {net span} {
    inn {2.0 3.4}
    rst {-2.5 -1.5}  rstb {-4.0 -3.0}  vdd {-6.0 -4.5}  vss {-8.0 -6.5}  out {-10.0 -8.6}
} {
    dict set bus_y $net [lmap edge $span {expr {$edge + ($edge > 0 ? $half_height : -$half_height)}}]
}
set channel 1.78         ;# two risers and their spacing on each side of a ring
set port_edge 0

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

proc device {name device w l nf x args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device w $w l $l nf $nf \
        viagl 100 viagr 100 {*}$args]
    getcell $cell child 0 0 parent ${x}um 0um
    identify $name
    flatten -doinplace $name
}

cellname create reset_pr
load reset_pr

# PSEUDO-RESISTOR
# One two-finger device in its own well: inn on the left stripe, out on the right, and the
# middle stripe, both gates and the well ring joined on metal1 as mid.
set pitch [dict get $finger_pitch pfet_01v8_lvt]
set ring [expr {$pitch + 0.615}]
set x [expr {$ring + $channel}]
device MAB pfet_01v8_lvt $pseudo_w $pseudo_l 2 $x
set pad [expr {$pseudo_w / 2.0 + 0.32}]
foreach side {1 -1} {
    rect m1 [expr {$x - $ring}] [expr {$side * $pad - 0.13}] [expr {$x + $pitch / 2.0 + 0.16}] [expr {$side * $pad + 0.13}]
}
rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $pad
box values ${x}um [expr {$pad / 2.0}]um ${x}um [expr {$pad / 2.0}]um
label mid c m1
foreach {stripe net riser_x} [list [expr {$x - $pitch}] inn [expr {$x - $ring - 0.64}] [expr {$x + $pitch}] out [expr {$x + $ring + 0.64}]] {
    via1_on_line $stripe 0
    rect m2 [expr {min($stripe, $riser_x) - 0.22}] -0.15 [expr {max($stripe, $riser_x) + 0.22}] 0.15
    riser $riser_x 0 $net
}
set x [expr {$x + $ring + $channel}]

# SWITCH AND DUMMIES
foreach {name device w l nf source drain gate body} $switches {
    set pitch [dict get $finger_pitch $device]
    set ring [expr {$nf * $pitch / 2.0 + 0.615}]
    set x [expr {$x + $ring + $channel}]
    device $name $device $w $l $nf $x {*}$coverage

    # straps
    set y_source [expr {$w / 4.0}]
    set y_drain [expr {-$w / 4.0}]
    set left_riser [expr {$x - $ring - 0.64}]
    set right_riser [expr {$x + $ring + 0.64}]
    for {set k 0} {$k <= $nf} {incr k} {
        via1_on_line [expr {$x + ($k - $nf / 2.0) * $pitch}] [expr {$k % 2 ? $y_drain : $y_source}]
    }
    set first_drain [expr {$x + (1 - $nf / 2.0) * $pitch}]
    set last_source [expr {$x + $nf / 2.0 * $pitch}]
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
        set y_pad [expr {$side * $pad}]
        rect m1 [expr {[lindex $fingers 0] - 0.16}] [expr {$y_pad - 0.13}] [expr {[lindex $fingers end] + 0.25}] [expr {$y_pad + 0.13}]
        stack via1 [lindex $fingers end] $y_pad 0.13
        rect m2 [expr {[lindex $fingers end] - 0.16}] [expr {$y_pad - 0.15}] [expr {$gate_riser + 0.22}] [expr {$y_pad + 0.15}]
        stack via2 $gate_riser $y_pad 0.14
    }
    rect m3 [expr {$gate_riser - 0.17}] [expr {-$pad - 0.17}] [expr {$gate_riser + 0.17}] [expr {$pad + 0.17}]
    riser $gate_riser [expr {-$pad}] $gate

    # body through the guard ring
    set body_riser [expr {$left_riser - 0.64}]
    set y_body [expr {$y_source - 0.7}]
    via1_on_line [expr {$x - $ring}] $y_body
    rect m2 [expr {$body_riser - 0.22}] [expr {$y_body - 0.15}] [expr {$x - $ring + 0.13}] [expr {$y_body + 0.15}]
    riser $body_riser $y_body $body

    set x [expr {$x + $ring + $channel}]
}

# BUSES AND PORTS
set index 1
foreach net {inn out rst rstb vdd vss} {
    lassign [dict get $bus_y $net] bottom top
    rect m4 $port_edge $bottom [expr {[lindex [lsort -real [dict get $bus_x $net]] end] + 1.0}] $top
    box values ${port_edge}um [expr {($bottom + $top) / 2.0}]um ${port_edge}um [expr {($bottom + $top) / 2.0}]um
    label $net c m4
    port $net make $index
    incr index
}

gds write build/layout/reset_pr.gds
quit -noprompt
