# device sizes, as in cells/vco_core.sch (w is the total over all fingers)
set pair_w 40
set pair_l 0.13
set pair_ng 20
set tail_w 160
set tail_l 1
set tail_ng 40
set diode_w 16
set diode_l 1
set diode_ng 4
set rfilt_w 0.5
set rfilt_l 900
set cfilt_w 28.5
set cfilt_l 28.5
set cfilt_m 8
set bypass_n_w 20
set bypass_n_ng 4
set bypass_p_w 40
set bypass_p_ng 8
set bypass_l 0.13
set buffer_p_w 1
set buffer_n_w 0.5
set buffer_l 0.13
set var_w 680
set var_l 0.5
set var_ng 68
set cfix_w 22.65
set cfix_l 22.65
set cb0_w 18.5
set cb0_l 18.5
set sw0_w 48
set sw0_l 0.13
set sw0_ng 8
set cb1_w 26.1
set cb1_l 26.1
set sw1_w 96
set sw1_l 0.13
set sw1_ng 16
set pu_w 0.5
set pu_l 0.5

units microns
drc off

# helpers
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
}

proc fill {layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    paint $layer
}

# One via area centred on (x, y), with the kit's enclosures around it. The
# kit's via procedures read the box in internal units.
proc via {level x y {width 0.2} {height 0.2}} {
    rect [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    set saved [units]
    units internal
    sg13g2::via${level}_draw
    units {*}$saved
}

# stacked vias from metal `from` up to metal `to` over one area
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        set below [expr {$level == 5 ? 0.1 : 0.05}]
        set above [expr {$level == 5 ? 0.32 : ($level == 6 ? 0.0 : 0.05)}]
        fill metal$level [expr {$x1 - $below}] [expr {$y1 - $below}] \
            [expr {$x2 + $below}] [expr {$y2 + $below}]
        fill metal[expr {$level + 1}] [expr {$x1 - $above}] [expr {$y1 - $above}] \
            [expr {$x2 + $above}] [expr {$y2 + $above}]
        fill via$level $x1 $y1 $x2 $y2
    }
}

# a kit device drawn into its own cell, centred on the origin
proc device {cell type parameters} {
    cellname create $cell
    pushstack $cell
    set parameters [dict merge [sg13g2::${type}_defaults] $parameters]
    set parameters [sg13g2::${type}_check $parameters]
    sg13g2::${type}_draw $parameters
    popstack
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    }
}

proc substrate_tap {x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set plain {viasrc 0 viadrn 0 viagate 0 doports 0 gate_ring 0 guard 0}

# a row of fingers with its gate contacts at the bottom: gate bar on metal1,
# odd stripes to a metal2 strip above the middle, even ones to one below it
proc finger_strips {finger length fingers} {
    set half_w [expr {$finger / 2.0}]
    set sd_bottom [expr {-$half_w + 0.165}]
    set sd_top [expr {$half_w + 0.025}]
    set sd_mid [expr {($sd_bottom + $sd_top) / 2.0}]
    set bar_top [expr {-$half_w - 0.045}]
    set pitch [expr {$length + 2 * 0.19}]
    set gates [expr {$fingers / 2.0 * $pitch}]
    set half [expr {$gates + 0.13}]
    fill m1 [expr {-$gates}] [expr {$bar_top - 0.455}] $gates $bar_top
    fill m2 [expr {-$half}] [expr {$sd_mid + 0.35}] $half $sd_top
    fill m2 [expr {-$half}] $sd_bottom $half [expr {$sd_mid - 0.35}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {($j - $fingers / 2.0) * $pitch}]
        if {$j % 2} {
            fill via1 [expr {$x - 0.1}] [expr {$sd_mid + 0.4}] [expr {$x + 0.1}] [expr {$sd_top - 0.05}]
        } else {
            fill via1 [expr {$x - 0.1}] [expr {$sd_bottom + 0.05}] [expr {$x + 0.1}] [expr {$sd_mid - 0.4}]
        }
    }
}

# floorplan, bottom to top (um)
set cap_gap 2.0
set fix_gap 5.0
set fix_foot [expr {$cfix_w + 1.2}]
set cb0_foot [expr {$cb0_w + 1.2}]
set cb1_foot [expr {$cb1_w + 1.2}]
set cfilt_foot [expr {$cfilt_w + 1.2}]
set cfilt_pitch [expr {$cfilt_foot + $cap_gap}]
set cfilt_columns 4
set cfilt_rows [expr {$cfilt_m / $cfilt_columns}]
set array_half [expr {($cfilt_columns * $cfilt_pitch - $cap_gap) / 2.0}]
set array_top [expr {3.0 + $cfilt_rows * $cfilt_pitch - $cap_gap}]
set ivco_y [expr {$array_top + 0.6}]
set tailg_y [expr {$ivco_y + 1.2}]
set tail_half_w [expr {double($tail_w) / $tail_ng / 2.0}]
set tail_low_y [expr {$tailg_y + $tail_half_w + 1.7}]
set tail_high_y [expr {$tail_low_y + 2 * $tail_half_w + 1.0}]
# The tail rows are wider than the gap between the varactor rows, so the
# pair is raised until the varactors' wells clear the upper tail row.
set var_reach [expr {double($var_w) / $var_ng / 2.0 + 1.64}]
set pair_y [expr {$tail_high_y + $tail_half_w + 0.75 + $var_reach}]
set var_y $pair_y
set rail_bottom [expr {$pair_y + 4.4}]
set rail_top [expr {$rail_bottom + 4.0}]
set caps_y [expr {$rail_top + 0.6}]
set bus_band0 [expr {$caps_y + 1.2}]
set bus_band1 [expr {$caps_y + 2.3}]
set bus_vss [expr {$caps_y + 3.4}]
set bus_vdd [expr {$caps_y + 4.5}]
set switch_y [expr {$caps_y + 9.4}]
set caps_top [expr {$caps_y + max($fix_foot, $cb0_foot, $cb1_foot)}]
set pad_bottom [expr {$caps_top + 1.7}]
set pad_top [expr {$pad_bottom + 5.0}]
set fix_x [expr {$fix_gap / 2.0 + $fix_foot / 2.0}]
set cb0_x [expr {$fix_x + $fix_foot / 2.0 + $cap_gap + $cb0_foot / 2.0}]
set cb1_x [expr {$cb0_x + $cb0_foot / 2.0 + $cap_gap + $cb1_foot / 2.0}]

# cross-coupled pair
# One row of 2-finger units between two dummies. M1 (A) takes its gate
# contacts on top and M2 (B) at the bottom, and the unit order turned by
# 180 degrees is the same order with A and B exchanged, so that the array
# and the two cross-connections turn into each other.
set pair_order {A B A B A B B A B B A A B A A B A B A B}
if {[llength $pair_order] != $pair_ng} {
    error "pair_order needs $pair_ng units of 2 fingers for pair_ng = $pair_ng"
}
set pair_finger [expr {double($pair_w) / $pair_ng}]
set pair_pitch [expr {$pair_l + 2 * 0.19}]
set pair_nf [expr {2 * [llength $pair_order] + 2}]
device vco_core_pair sg13_lv_nmos [dict merge $plain [list w $pair_finger \
    l $pair_l nf $pair_nf topc 1 botc 1 conn_gates 0]]

proc pair_gate_x {k} {
    global pair_pitch pair_nf
    return [expr {($k - ($pair_nf - 1) / 2.0) * $pair_pitch}]
}
proc pair_sd_x {j} {
    global pair_pitch pair_nf
    return [expr {($j - $pair_nf / 2.0) * $pair_pitch}]
}

load vco_core_pair
set half_w [expr {$pair_finger / 2.0}]
set gate_y [expr {$half_w + 0.22}]
set sd_top [expr {$half_w - 0.07}]

# contact side of every finger, 1 on top and -1 at the bottom
set side [list -1]
foreach unit $pair_order {
    set s [expr {$unit eq "A" ? 1 : -1}]
    lappend side $s $s
}
lappend side 1

# unused gate heads go, leaving the plain gate extension
for {set k 0} {$k < $pair_nf} {incr k} {
    set x [pair_gate_x $k]
    set s [expr {-[lindex $side $k]}]
    rect [expr {$x - 0.25}] [expr {$s * ($half_w + 0.06)}] [expr {$x + 0.25}] [expr {$s * ($gate_y + 0.2)}]
    erase pc
    erase m1
    erase poly
    fill poly [expr {$x - $pair_l / 2.0}] [expr {$s * $half_w}] \
        [expr {$x + $pair_l / 2.0}] [expr {$s * ($half_w + 0.18)}]
}

# neighbouring gate pads of one net
for {set k 0} {$k < $pair_nf - 1} {incr k} {
    set s [lindex $side $k]
    if {$s == [lindex $side [expr {$k + 1}]]} {
        fill m1 [pair_gate_x $k] [expr {$s * ($gate_y - 0.105)}] \
            [pair_gate_x [expr {$k + 1}]] [expr {$s * ($gate_y + 0.105)}]
    }
}

# dummy gates to the stripes on both sides, so that all their ends are on tail
foreach {k j} [list 0 0 0 1 [expr {$pair_nf - 1}] [expr {$pair_nf - 1}] [expr {$pair_nf - 1}] $pair_nf] {
    set s [lindex $side $k]
    set x [pair_sd_x $j]
    fill m1 [expr {$x - 0.13}] [expr {$s * $sd_top}] [expr {$x + 0.13}] [expr {$s * ($gate_y + 0.105)}]
}

# drains of A (tank_p) above the middle and of B (tank_n) below it, gates
# of A (tank_n) on top and of B (tank_p) at the bottom
set pair_end [expr {[pair_sd_x $pair_nf] + 0.75}]
set rail_in 0.38
set rail_out 0.86
set rail_mid [expr {($rail_in + $rail_out) / 2.0}]
set gate_in [expr {$gate_y - 0.12}]
set gate_out [expr {$gate_y + 0.88}]
set first_a [expr {[pair_gate_x [expr {1 + 2 * [lsearch $pair_order A]}]] - 0.3}]
foreach s {1 -1} {
    fill m2 [expr {$s * $first_a}] [expr {$s * $gate_in}] [expr {$s * $pair_end}] [expr {$s * $gate_out}]
    fill m2 [expr {-$s * $first_a}] [expr {$s * $rail_in}] [expr {-$s * $pair_end}] [expr {$s * $rail_out}]
}
for {set k 1} {$k < $pair_nf - 1} {incr k} {
    via 1 [pair_gate_x $k] [expr {[lindex $side $k] * $gate_y}]
}
for {set unit 0} {$unit < [llength $pair_order]} {incr unit} {
    set s [expr {[lindex $pair_order $unit] eq "A" ? 1 : -1}]
    via 1 [pair_sd_x [expr {2 * $unit + 2}]] [expr {$s * $rail_mid}] 0.2 0.3
}

# tail: a pad on every source stripe, up to one metal3 rail
for {set j 1} {$j < $pair_nf} {incr j 2} {
    set x [pair_sd_x $j]
    fill m2 [expr {$x - 0.3}] -0.17 [expr {$x + 0.3}] 0.17
    via 1 $x 0
    via 2 $x 0
}
fill m3 [expr {[pair_sd_x 1] - 0.3}] -0.25 [expr {[pair_sd_x [expr {$pair_nf - 1}]] + 0.3}] 0.25

# cross-connections leave on metal3, tank_p at the left end, tank_n at the
# right, each from a pad at the ends of its two rails
set strap_in [expr {$pair_end - 0.5}]
set strap_out [expr {$pair_end + 1.2}]
foreach s {1 -1} {
    fill m2 [expr {-$s * $strap_in}] [expr {$s * -0.35}] [expr {-$s * $strap_out}] [expr {$s * $rail_out}]
    fill m2 [expr {-$s * $strap_in}] [expr {-$s * $gate_out}] [expr {-$s * $strap_out}] [expr {-$s * 0.59}]
    fill m3 [expr {-$s * $strap_in}] [expr {-$gate_out}] [expr {-$s * $strap_out}] $gate_out
    fill via2 [expr {-$s * ($strap_in + 0.1)}] [expr {$s * -0.25}] [expr {-$s * ($strap_out - 0.1)}] [expr {$s * ($rail_out - 0.1)}]
    fill via2 [expr {-$s * ($strap_in + 0.1)}] [expr {-$s * ($gate_out - 0.1)}] [expr {-$s * ($strap_out - 0.1)}] [expr {-$s * 0.69}]
}

# tail current source, two rows of half the fingers
set tail_nf [expr {$tail_ng / 2}]
set tail_finger [expr {double($tail_w) / $tail_ng}]
set tail_pitch [expr {$tail_l + 2 * 0.19}]
device vco_core_tail sg13_lv_nmos [dict merge $plain [list w $tail_finger \
    l $tail_l nf $tail_nf topc 0 botc 1 conn_gates 1]]

load vco_core_tail
set half_w [expr {$tail_finger / 2.0}]
set sd_bottom [expr {-$half_w + 0.165}]
set sd_top [expr {$half_w + 0.025}]
set sd_mid [expr {($sd_bottom + $sd_top) / 2.0}]
set bar_top [expr {-$half_w - 0.045}]
set tail_gates [expr {$tail_nf / 2.0 * $tail_pitch}]
set tail_half [expr {$tail_gates + 0.13}]
set tail_straps {-6.6 -2.2 2.2 6.6}
fill m1 [expr {-$tail_gates}] [expr {$bar_top - 0.455}] $tail_gates $bar_top

# drains (odd stripes) to tail above the middle, sources to vss below
fill m2 [expr {-$tail_half}] [expr {$sd_mid + 0.35}] $tail_half $sd_top
fill m2 [expr {-$tail_half}] $sd_bottom $tail_half [expr {$sd_mid - 0.35}]
for {set j 0} {$j <= $tail_nf} {incr j} {
    set x [expr {($j - $tail_nf / 2.0) * $tail_pitch}]
    if {$j % 2} {
        fill via1 [expr {$x - 0.1}] [expr {$sd_mid + 0.4}] [expr {$x + 0.1}] [expr {$sd_top - 0.05}]
    } else {
        fill via1 [expr {$x - 0.1}] [expr {$sd_bottom + 0.05}] [expr {$x + 0.1}] [expr {$sd_mid - 0.4}]
    }
}
foreach x $tail_straps {
    via 2 $x [expr {($sd_mid + 0.35 + $sd_top) / 2.0}] 0.3 0.3
}
foreach s {-1 1} {
    substrate_tap [expr {$s * ($tail_half + 0.52)}] [expr {$sd_bottom + 0.1}] \
        [expr {$s * ($tail_half + 0.68)}] [expr {$sd_top - 0.1}]
    fill m1 [expr {$s * ($tail_half - 0.26)}] [expr {$sd_mid - 0.2}] \
        [expr {$s * ($tail_half + 0.68)}] [expr {$sd_mid + 0.2}]
}

# varactors: source, drain and well on vtune, gates on the tank
set var_finger [expr {double($var_w) / $var_ng}]
set var_pitch [expr {$var_l + 2 * 0.19}]
device vco_core_var sg13_lv_pmos [dict merge $plain [list w $var_finger \
    l $var_l nf $var_ng topc 1 botc 1 conn_gates 1]]

load vco_core_var
set half_w [expr {$var_finger / 2.0}]
set var_gates [expr {$var_ng / 2.0 * $var_pitch}]
set var_half [expr {$var_gates + 0.13}]
set ring_x [expr {$var_half + 0.95}]
set ring_y [expr {$half_w + 1.25}]
set var_outer [expr {$ring_x + 0.39}]
set vtune_y [expr {-($half_w - 1.1)}]
foreach s {1 -1} {
    fill m1 [expr {-$var_gates}] [expr {$s * ($half_w + 0.14)}] $var_gates [expr {$s * ($half_w + 0.7)}]
}
rect [expr {-$ring_x}] [expr {-$ring_y}] $ring_x $ring_y
sg13g2::nwell_draw

# source and drain stripes, ring and vtune on metal2 strips
foreach s {1 -1} {
    foreach y [list 0 [expr {$half_w - 1.1}] [expr {-($half_w - 1.1)}]] {
        fill m1 [expr {$s * ($var_half - 0.26)}] [expr {$y - 0.3}] [expr {$s * ($ring_x + 0.08)}] [expr {$y + 0.3}]
    }
}
foreach y [list 0 [expr {$half_w - 1.1}] [expr {-($half_w - 1.1)}]] {
    fill m2 [expr {-$var_half}] [expr {$y - 0.7}] $var_half [expr {$y + 0.7}]
    for {set j 0} {$j <= $var_ng} {incr j} {
        set x [expr {($j - $var_ng / 2.0) * $var_pitch}]
        fill via1 [expr {$x - 0.1}] [expr {$y - 0.6}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    }
}

# gate bars on metal2 and metal3, tied across the array by metal3 and
# stacked up to the TopMetal1 rail along the whole upper bar
foreach s {1 -1} {
    fill m2 [expr {-$var_gates}] [expr {$s * ($half_w + 0.05)}] $var_gates [expr {$s * ($half_w + 0.95)}]
    fill via1 [expr {-$var_gates + 0.1}] [expr {$s * ($half_w + 0.4)}] [expr {$var_gates - 0.1}] [expr {$s * ($half_w + 0.6)}]
}
stack 2 3 [expr {-$var_gates + 0.3}] [expr {-($half_w + 0.81)}] [expr {$var_gates - 0.3}] [expr {-($half_w + 0.19)}]
set ties 16
for {set i 0} {$i < $ties} {incr i} {
    set x [expr {-$var_gates + ($i + 0.5) * 2.0 * $var_gates / $ties}]
    fill m3 [expr {$x - 0.5}] [expr {-($half_w + 0.86)}] [expr {$x + 0.5}] [expr {$half_w + 0.86}]
}
stack 2 6 [expr {-$var_gates + 0.3}] [expr {$half_w + 0.19}] [expr {$var_gates - 0.3}] [expr {$half_w + 0.81}]

# vtune up to a metal4 line at both ends of the array
fill m4 [expr {-$var_outer}] [expr {$vtune_y - 0.4}] $var_outer [expr {$vtune_y + 0.4}]
foreach s {1 -1} {
    fill m2 [expr {$s * $var_half}] [expr {$vtune_y - 0.7}] [expr {$s * ($var_half + 0.7)}] [expr {$vtune_y + 0.7}]
    stack 2 4 [expr {$s * ($var_half + 0.25)}] [expr {$vtune_y - 0.2}] [expr {$s * ($var_half + 0.65)}] [expr {$vtune_y + 0.2}]
}

# band switches and their pull-ups, one cell per band, drawn for the
# left half and mirrored for the right
device vco_core_pu sg13_lv_pmos [dict merge $plain [list w $pu_w l $pu_l nf 1 topc 0 botc 1]]

proc band_cell {cell width length fingers band_bus} {
    global plain bus_vss bus_vdd switch_y
    set finger [expr {double($width) / $fingers}]
    set pitch [expr {$length + 2 * 0.19}]
    device ${cell}_switch sg13_lv_nmos [dict merge $plain [list w $finger \
        l $length nf $fingers topc 0 botc 1 conn_gates 1]]
    cellname create $cell
    load $cell
    place ${cell}_switch 0 0

    set half_w [expr {$finger / 2.0}]
    set sd_bottom [expr {-$half_w + 0.165}]
    set sd_top [expr {$half_w + 0.025}]
    set sd_mid [expr {($sd_bottom + $sd_top) / 2.0}]
    set bar_top [expr {-$half_w - 0.045}]
    set gates [expr {$fingers / 2.0 * $pitch}]
    set half [expr {$gates + 0.13}]
    set band [expr {$band_bus - $switch_y}]
    set vss [expr {$bus_vss - $switch_y}]
    set vdd [expr {$bus_vdd - $switch_y}]

    # gate bar, drain (odd stripes) to the band capacitor's bottom plate,
    # sources to vss
    fill m1 [expr {-$gates}] [expr {$bar_top - 0.455}] $gates $bar_top
    fill m2 [expr {-$half}] [expr {$sd_mid + 0.3}] $half $sd_top
    fill m2 [expr {-$half}] $sd_bottom $half [expr {$sd_mid - 0.3}]
    for {set j 0} {$j <= $fingers} {incr j} {
        set x [expr {($j - $fingers / 2.0) * $pitch}]
        if {$j % 2} {
            fill via1 [expr {$x - 0.1}] [expr {$sd_mid + 0.35}] [expr {$x + 0.1}] [expr {$sd_top - 0.05}]
        } else {
            fill via1 [expr {$x - 0.1}] [expr {$sd_bottom + 0.05}] [expr {$x + 0.1}] [expr {$sd_mid - 0.35}]
        }
    }
    stack 2 5 [expr {-$gates + 0.4}] [expr {$sd_mid + 0.45}] [expr {$gates - 0.4}] [expr {$sd_top - 0.15}]
    foreach s {-1 1} {
        substrate_tap [expr {$s * ($half + 0.52)}] [expr {$sd_bottom + 0.1}] \
            [expr {$s * ($half + 0.68)}] [expr {$sd_top - 0.1}]
        fill m1 [expr {$s * ($half - 0.26)}] [expr {$sd_mid - 0.2}] \
            [expr {$s * ($half + 0.68)}] [expr {$sd_mid + 0.2}]
    }
    via 1 -1.5 [expr {$bar_top - 0.23}]
    fill m2 -1.65 [expr {$band - 0.3}] -1.35 [expr {$bar_top - 0.23}]
    via 2 -1.5 $band 0.3 0.3
    fill m2 1.35 [expr {$vss - 0.3}] 1.65 $sd_bottom
    via 2 1.5 $vss 0.3 0.3

    # pull-up in its own well on vdd, to the right of the switch
    set x [expr {$half + 3.5}]
    set y [expr {$sd_mid + 1.4}]
    place vco_core_pu $x $y
    rect [expr {$x - 1.4}] [expr {$y - 1.3}] [expr {$x + 1.4}] [expr {$y + 1.3}]
    sg13g2::nwell_draw
    fill m1 [expr {$x - 1.48}] [expr {$y - 0.085}] [expr {$x - 0.31}] [expr {$y + 0.275}]
    fill m1 [expr {$x - 0.23}] [expr {$y - 0.85}] [expr {$x + 0.45}] [expr {$y - 0.295}]
    via 1 [expr {$x - 0.44}] [expr {$y + 0.095}]
    fill m2 [expr {$x - 0.59}] [expr {$vdd - 0.3}] [expr {$x - 0.29}] [expr {$y + 0.095}]
    via 2 [expr {$x - 0.44}] $vdd 0.3 0.3
    via 1 [expr {$x + 0.15}] [expr {$y - 0.6}]
    fill m2 [expr {$x}] [expr {$band - 0.3}] [expr {$x + 0.3}] [expr {$y - 0.6}]
    via 2 [expr {$x + 0.15}] $band 0.3 0.3
    via 1 [expr {$x + 0.44}] [expr {$y + 0.095}]
    via 2 [expr {$x + 0.44}] [expr {$y + 0.095}]
    fill m2 [expr {$x + 0.29}] [expr {$y - 0.15}] [expr {$x + 0.59}] [expr {$y + 0.34}]
    fill m3 [expr {$gates - 0.5}] [expr {$y - 0.05}] [expr {$x + 0.59}] [expr {$y + 0.24}]
}
band_cell vco_core_band1 $sw1_w $sw1_l $sw1_ng $bus_band1
band_cell vco_core_band0 $sw0_w $sw0_l $sw0_ng $bus_band0

# mirror diode, drawn with the tail's fingers beside its upper row: drains
# tied to the gate bar on metal1, sources to a metal2 strip below the middle
if {$diode_w / $diode_ng != $tail_w / $tail_ng || $diode_l != $tail_l} {
    error "the diode needs the tail's fingers, [expr {$tail_w / $tail_ng}]u by ${tail_l}u"
}
device vco_core_diode sg13_lv_nmos [dict merge $plain [list w $tail_finger \
    l $diode_l nf $diode_ng topc 0 botc 1 conn_gates 1]]
set diode_gates [expr {$diode_ng / 2.0 * $tail_pitch}]
set diode_half [expr {$diode_gates + 0.13}]

load vco_core_diode
fill m1 [expr {-$diode_gates}] [expr {$bar_top - 0.455}] $diode_gates $bar_top
fill m2 [expr {-$diode_half}] $sd_bottom $diode_half [expr {$sd_mid - 0.35}]
for {set j 0} {$j <= $diode_ng} {incr j} {
    set x [expr {($j - $diode_ng / 2.0) * $tail_pitch}]
    if {$j % 2} {
        fill m1 [expr {$x - 0.13}] $bar_top [expr {$x + 0.13}] $sd_bottom
    } else {
        fill via1 [expr {$x - 0.1}] [expr {$sd_bottom + 0.05}] [expr {$x + 0.1}] [expr {$sd_mid - 0.4}]
    }
}

# ivco leaves from the first drain stripe, round the left end
via 1 [expr {-$tail_pitch}] [expr {$sd_mid + 1.0}] 0.2 0.6
fill m2 [expr {-$diode_half - 0.9}] [expr {$sd_mid + 0.85}] [expr {-$tail_pitch}] [expr {$sd_mid + 1.15}]
fill m2 [expr {-$diode_half - 0.9}] [expr {$sd_bottom - 1.0}] [expr {-$diode_half - 0.6}] [expr {$sd_mid + 1.15}]

# bypass switches and the start buffer, one cell at the left of the filter
set bypass_n_finger [expr {double($bypass_n_w) / $bypass_n_ng}]
set bypass_p_finger [expr {double($bypass_p_w) / $bypass_p_ng}]
device vco_core_bypass_n sg13_lv_nmos [dict merge $plain [list w $bypass_n_finger \
    l $bypass_l nf $bypass_n_ng topc 0 botc 1 conn_gates 1]]
device vco_core_bypass_p sg13_lv_pmos [dict merge $plain [list w $bypass_p_finger \
    l $bypass_l nf $bypass_p_ng topc 0 botc 1 conn_gates 1]]
device vco_core_buffer_p sg13_lv_pmos [dict merge $plain [list w $buffer_p_w l $buffer_l nf 1 topc 0 botc 1]]
device vco_core_buffer_n sg13_lv_nmos [dict merge $plain [list w $buffer_n_w l $buffer_l nf 1 topc 1 botc 0]]
if {$bypass_n_finger != $bypass_p_finger} {
    error "the bypass switches need one finger width"
}
foreach {cell fingers} [list vco_core_bypass_n $bypass_n_ng vco_core_bypass_p $bypass_p_ng] {
    load $cell
    finger_strips $bypass_n_finger $bypass_l $fingers
    via 1 0 [expr {-$bypass_n_finger / 2.0 - 0.275}]
}

set bypass_half_w [expr {$bypass_n_finger / 2.0}]
set bypass_half [expr {$bypass_n_ng / 2.0 * ($bypass_l + 0.38) + 0.13}]
set bypass_gate_y [expr {-$bypass_half_w - 0.275}]
set bypass_net2_y [expr {(-$bypass_half_w - 0.09) / 2.0}]
set bypass_p_x 6.5
set bypass_stack_x [expr {$bypass_p_x + 4.31}]
set bypass_reach 3.9
set buffer_x -0.7
set buffer_step 2.5
set buffer_p_y -8.0
set buffer_n_y -11.0
set buffer_in_y [expr {$buffer_p_y - 1.5}]

cellname create vco_core_bypass
load vco_core_bypass
place vco_core_bypass_n 0 0
place vco_core_bypass_p $bypass_p_x 0
foreach s {-1 1} {
    substrate_tap [expr {$s * ($bypass_half + 0.52)}] [expr {-$bypass_half_w + 0.265}] \
        [expr {$s * ($bypass_half + 0.68)}] [expr {$bypass_half_w - 0.075}]
}

# p switch in its own well on ivco, tied where ivco leaves it
rect [expr {$bypass_p_x - 3.2}] -3.8 [expr {$bypass_p_x + 3.2}] 3.6
sg13g2::nwell_draw
via 1 $bypass_p_x 3.6
foreach x [list 0 $bypass_p_x] {
    fill m2 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] $bypass_reach
    via 2 $x $bypass_net2_y 0.3 0.3
}

# net2 on metal3 to a stack up to the filter's top plates
fill m3 -0.3 [expr {$bypass_net2_y - 0.2}] [expr {$bypass_stack_x + 0.3}] [expr {$bypass_net2_y + 0.2}]
stack 3 6 [expr {$bypass_stack_x - 0.31}] [expr {$bypass_net2_y - 0.31}] \
    [expr {$bypass_stack_x + 0.31}] [expr {$bypass_net2_y + 0.31}]

# two inverters, start to startb to startd, PMOS in a well on vdd
for {set i 0} {$i < 2} {incr i} {
    set x [expr {$buffer_x + $i * $buffer_step}]
    place vco_core_buffer_p $x $buffer_p_y
    place vco_core_buffer_n $x $buffer_n_y

    # sources to the well ring and down to vss
    fill m1 [expr {$x - 0.385}] [expr {$buffer_p_y + 0.4}] [expr {$x - 0.125}] [expr {$buffer_p_y + 1.3}]
    fill m1 [expr {$x - 0.385}] [expr {$buffer_n_y - 1.0}] [expr {$x - 0.125}] [expr {$buffer_n_y - 0.2}]

    # gates joined on metal2
    fill m1 [expr {$x - 0.13}] [expr {$buffer_p_y - 0.8}] [expr {$x + 0.13}] [expr {$buffer_p_y - 0.545}]
    fill m1 [expr {$x - 0.13}] [expr {$buffer_n_y + 0.295}] [expr {$x + 0.13}] [expr {$buffer_n_y + 0.65}]
    via 1 $x [expr {$buffer_p_y - 0.8}]
    via 1 $x [expr {$buffer_n_y + 0.65}]
    fill m2 [expr {$x - 0.1}] [expr {$buffer_n_y + 0.65}] [expr {$x + 0.1}] [expr {$buffer_p_y - 0.8}]

    # drains out to the right on metal2
    fill m1 [expr {$x + 0.125}] [expr {$buffer_p_y + 0.05}] [expr {$x + 0.85}] [expr {$buffer_p_y + 0.35}]
    fill m1 [expr {$x + 0.125}] [expr {$buffer_n_y - 0.25}] [expr {$x + 0.85}] [expr {$buffer_n_y + 0.05}]
    via 1 [expr {$x + 0.7}] [expr {$buffer_p_y + 0.2}]
    via 1 [expr {$x + 0.7}] [expr {$buffer_n_y - 0.1}]
}
set second [expr {$buffer_x + $buffer_step}]
rect [expr {$buffer_x - 1.2}] [expr {$buffer_p_y - 1.3}] [expr {$second + 1.2}] [expr {$buffer_p_y + 1.3}]
sg13g2::nwell_draw
substrate_tap [expr {$buffer_x - 0.6}] [expr {$buffer_n_y - 1.08}] [expr {$second + 0.3}] [expr {$buffer_n_y - 0.92}]
fill m1 [expr {$buffer_x - 0.6}] [expr {$buffer_n_y - 1.15}] [expr {$second + 0.35}] [expr {$buffer_n_y - 0.85}]
fill m2 [expr {$buffer_x - 0.5}] [expr {$buffer_in_y - 0.15}] [expr {$buffer_x + 0.1}] [expr {$buffer_in_y + 0.15}]

# startb to the second inverter and the n switch, startd to the p switch
fill m2 [expr {$buffer_x + 0.6}] [expr {$buffer_in_y - 0.15}] [expr {$second + 0.1}] [expr {$buffer_in_y + 0.15}]
fill m2 [expr {$buffer_x + 0.6}] [expr {$buffer_n_y - 0.25}] [expr {$buffer_x + 0.8}] $bypass_gate_y
fill m2 [expr {$second + 0.6}] [expr {$buffer_n_y - 0.25}] [expr {$second + 0.8}] -4.85
fill m2 [expr {$second + 0.6}] -5.15 [expr {$bypass_p_x + 0.1}] -4.85
fill m2 [expr {$bypass_p_x - 0.1}] -5.15 [expr {$bypass_p_x + 0.1}] $bypass_gate_y

# filter resistor, segments in series joined at alternate ends
set rfilt_segments 15
set rfilt_pitch [expr {$rfilt_w + 0.48}]
set rfilt_part [expr {double($rfilt_l) / $rfilt_segments}]
set rfilt_head [expr {$rfilt_part / 2.0 + 0.28}]
device vco_core_rfilt rhigh [list w $rfilt_w l $rfilt_part nx $rfilt_segments bar 0 guard 0 vias 0 doports 0]
load vco_core_rfilt
for {set k 0} {$k < $rfilt_segments - 1} {incr k} {
    set x [expr {($k - ($rfilt_segments - 1) / 2.0) * $rfilt_pitch}]
    set y [expr {$k % 2 ? $rfilt_head : -$rfilt_head}]
    fill m1 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + $rfilt_pitch + 0.2}] [expr {$y + 0.1}]
}
set rfilt_end [expr {($rfilt_segments - 1) / 2.0 * $rfilt_pitch}]

device vco_core_cfilt cap_cmim [list w $cfilt_w l $cfilt_l doports 0]
device vco_core_cfix cap_cmim [list w $cfix_w l $cfix_l doports 0]
device vco_core_cb0 cap_cmim [list w $cb0_w l $cb0_l doports 0]
device vco_core_cb1 cap_cmim [list w $cb1_w l $cb1_l doports 0]

# top cell
load vco_core -silent
set core_half [expr {max($cb1_x + $cb1_foot / 2.0, 12.6 + 2 * $var_outer) + 1.1}]
set var_x [expr {12.6 + $var_outer}]

place vco_core_pair 0 $pair_y
place vco_core_tail 0 $tail_high_y
place vco_core_tail 0 $tail_low_y v
foreach s {-1 1} {
    set orient [expr {$s < 0 ? 0 : "h"}]
    place vco_core_var [expr {$s * $var_x}] $var_y
    place vco_core_cfix [expr {$s * $fix_x}] [expr {$caps_y + $fix_foot / 2.0}]
    place vco_core_cb0 [expr {$s * $cb0_x}] [expr {$caps_y + $cb0_foot / 2.0}]
    place vco_core_cb1 [expr {$s * $cb1_x}] [expr {$caps_y + $cb1_foot / 2.0}]
    place vco_core_band0 [expr {$s * $cb0_x}] $switch_y $orient
    place vco_core_band1 [expr {$s * $cb1_x}] $switch_y $orient
}
for {set row 0} {$row < $cfilt_rows} {incr row} {
    for {set column 0} {$column < $cfilt_columns} {incr column} {
        place vco_core_cfilt [expr {($column - ($cfilt_columns - 1) / 2.0) * $cfilt_pitch}] \
            [expr {3.0 + $cfilt_foot / 2.0 + $row * $cfilt_pitch}]
    }
}
set diode_x [expr {-$tail_half - 1.25 - $diode_gates - 0.15}]
set rfilt_x [expr {$array_half + 1.2 + $rfilt_segments * $rfilt_pitch / 2.0}]
set rfilt_y [expr {(3.0 + $array_top) / 2.0}]
set bypass_x [expr {-$array_half - 12.4}]
set bypass_y [expr {$array_top - 4.6}]
place vco_core_diode $diode_x $tail_high_y
place vco_core_rfilt $rfilt_x $rfilt_y
place vco_core_bypass $bypass_x $bypass_y

# substrate ring on vss
rect [expr {-$core_half - 0.6}] 0.6 [expr {$core_half + 0.6}] [expr {$pad_top + 1.6}]
sg13g2::subconn_guard_draw
set ring_top [expr {$pad_top + 1.6}]
set ring_edge [expr {$core_half + 0.6}]
fill m1 [expr {-$ring_edge - 0.5}] 0.1 [expr {$ring_edge + 0.5}] 1.1
fill m1 [expr {-$ring_edge - 0.5}] [expr {$ring_top - 0.5}] [expr {$ring_edge + 0.5}] [expr {$ring_top + 0.5}]
foreach s {-1 1} {
    fill m1 [expr {$s * ($ring_edge - 0.5)}] 0.1 [expr {$s * ($ring_edge + 0.5)}] [expr {$ring_top + 0.5}]
}

# tank rails on TopMetal1 and TopMetal2, one per side, under the capacitors
foreach s {-1 1} {
    fill metal6 [expr {$s * 1.0}] $rail_bottom [expr {$s * ($core_half - 0.5)}] $rail_top
    fill metal7 [expr {$s * 1.0}] $rail_bottom [expr {$s * ($core_half - 0.5)}] $rail_top
    fill via6 [expr {$s * 1.5}] [expr {$rail_top - 2.0}] [expr {$s * ($core_half - 1.0)}] [expr {$rail_top - 0.1}]
}

# top plates down to the rails
foreach s {-1 1} {
    foreach x [list $fix_x $cb0_x $cb1_x] w [list $cfix_w $cb0_w $cb1_w] {
        fill metal6 [expr {$s * ($x - $w / 2.0 + 0.2)}] [expr {$rail_top - 0.1}] \
            [expr {$s * ($x + $w / 2.0 - 0.2)}] [expr {$caps_y + 1.3}]
    }
}

# the pair's cross-connections up to the rails
foreach s {-1 1} {
    fill m3 [expr {$s * $strap_in}] [expr {$pair_y + $gate_out - 0.1}] [expr {$s * $strap_out}] [expr {$rail_bottom + 1.9}]
    stack 3 6 [expr {$s * ($strap_in + 0.1)}] [expr {$rail_bottom + 0.35}] [expr {$s * ($strap_out - 0.1)}] [expr {$rail_bottom + 1.85}]
}

# tail from the pair to both rows. The straps run on past the pair's tail
# rail to its top gate rail, so that they cross tank_p and tank_n alike.
foreach x $tail_straps {
    fill m3 [expr {$x - 0.25}] [expr {$tail_low_y - $sd_top}] [expr {$x + 0.25}] [expr {$pair_y + $gate_out}]
}

# vss of both rows down to the filter capacitors' bottom plates
set tail_vss_x [expr {$tail_half - 0.3}]
foreach s {-1 1} {
    set x [expr {$s * $tail_vss_x}]
    fill m3 [expr {$x - 0.25}] [expr {$array_top - 0.55}] [expr {$x + 0.25}] [expr {$tail_high_y + $sd_mid - 0.35}]
    via 2 $x [expr {$tail_high_y + ($sd_bottom + $sd_mid - 0.35) / 2.0}] 0.3 0.3
    via 2 $x [expr {$tail_low_y - ($sd_bottom + $sd_mid - 0.35) / 2.0}] 0.3 0.3
    stack 3 5 [expr {$x - 0.15}] [expr {$array_top - 0.45}] [expr {$x + 0.15}] [expr {$array_top - 0.15}]
}

# filter array: top plates joined on TopMetal1 across the gaps at their
# middles, bottom plates on metal5 at their quarters, and each bottom row
# plate down to the ring
set plate [expr {$cfilt_w / 2.0 - 0.2}]
for {set row 0} {$row < $cfilt_rows} {incr row} {
    set y [expr {3.0 + $cfilt_foot / 2.0 + $row * $cfilt_pitch}]
    for {set column 0} {$column < $cfilt_columns} {incr column} {
        set x [expr {($column - ($cfilt_columns - 1) / 2.0) * $cfilt_pitch}]
        if {$column < $cfilt_columns - 1} {
            fill metal6 [expr {$x + $plate - 0.5}] [expr {$y - 2.0}] [expr {$x + $cfilt_pitch - $plate + 0.5}] [expr {$y + 2.0}]
            foreach offset {-8 8} {
                fill metal5 [expr {$x + $cfilt_foot / 2.0 - 0.3}] [expr {$y + $offset - 1.5}] \
                    [expr {$x + $cfilt_pitch - $cfilt_foot / 2.0 + 0.3}] [expr {$y + $offset + 1.5}]
            }
        }
        if {$row < $cfilt_rows - 1} {
            fill metal6 [expr {$x - 2.0}] [expr {$y + $plate - 0.5}] [expr {$x + 2.0}] [expr {$y + $cfilt_pitch - $plate + 0.5}]
            foreach offset {-8 8} {
                fill metal5 [expr {$x + $offset - 1.5}] [expr {$y + $cfilt_foot / 2.0 - 0.3}] \
                    [expr {$x + $offset + 1.5}] [expr {$y + $cfilt_pitch - $cfilt_foot / 2.0 + 0.3}]
            }
        }
        if {$row == 0} {
            stack 1 5 [expr {$x - 8}] 3.15 [expr {$x + 8}] 3.45
            fill m1 [expr {$x - 8}] 0.6 [expr {$x + 8}] 3.5
        }
    }
}

# tailg: the array's top plates up the axis to the gate bars between the
# rows. The gap between the inner plates is filled with TopMetal1 up to the
# array's edge, because a strap alone in it stands too close to the MIM and
# leaves a notch.
set top_row_y [expr {3.0 + $cfilt_foot / 2.0 + ($cfilt_rows - 1) * $cfilt_pitch}]
fill metal6 [expr {-$cap_gap / 2.0 - 1.3}] $top_row_y [expr {$cap_gap / 2.0 + 1.3}] $array_top
fill metal6 -1.2 $top_row_y 1.2 [expr {$tailg_y + 0.65}]
stack 2 6 -0.31 [expr {$tailg_y - 0.31}] 0.31 [expr {$tailg_y + 0.31}]
fill m3 -0.25 $tailg_y 0.25 [expr {$tail_high_y + $bar_top - 0.08}]
via 2 0 [expr {$tail_high_y + $bar_top - 0.23}]
via 1 0 [expr {$tail_high_y + $bar_top - 0.23}]
fill m2 -0.4 [expr {$tail_high_y + $bar_top - 0.38}] 0.4 [expr {$tail_high_y + $bar_top - 0.08}]

# diode's sources to the tail's tap and vss strip beside it
fill m1 [expr {$diode_x + $diode_half - 0.26}] [expr {$tail_high_y + $sd_mid - 0.2}] \
    [expr {-$tail_half - 0.6}] [expr {$tail_high_y + $sd_mid + 0.2}]
fill m2 [expr {$diode_x + $diode_half}] [expr {$tail_high_y + $sd_bottom}] \
    [expr {-$tail_half}] [expr {$tail_high_y + $sd_mid - 0.35}]

# ivco: one metal2 line above the array from the left edge to the resistor,
# with the diode, both switches and the p switch's well on it
set rfilt_in [expr {$rfilt_x - $rfilt_end}]
set rfilt_out [expr {$rfilt_x + $rfilt_end}]
set head_y [expr {$rfilt_y + $rfilt_head}]
fill m2 [expr {-$core_half + 1.0}] [expr {$ivco_y - 0.15}] [expr {$rfilt_in + 0.15}] [expr {$ivco_y + 0.15}]
fill m2 [expr {$diode_x - $diode_half - 0.9}] [expr {$ivco_y - 0.15}] \
    [expr {$diode_x - $diode_half - 0.6}] [expr {$tail_high_y + $sd_bottom - 0.9}]
foreach x [list 0 $bypass_p_x] {
    fill m2 [expr {$bypass_x + $x - 0.3}] [expr {$bypass_y + $bypass_reach - 0.1}] \
        [expr {$bypass_x + $x + 0.3}] [expr {$ivco_y + 0.15}]
}
fill m1 [expr {$rfilt_in - 0.23}] [expr {$head_y - 0.2}] [expr {$rfilt_in + 0.23}] [expr {$head_y + 0.2}]
via 1 $rfilt_in $head_y
fill m2 [expr {$rfilt_in - 0.15}] $head_y [expr {$rfilt_in + 0.15}] [expr {$ivco_y + 0.15}]

# net2 from the resistor's far end, at the bottom, and from the switches to
# the top plates
set foot_y [expr {$rfilt_y - $rfilt_head}]
fill m1 [expr {$rfilt_out - 0.23}] [expr {$foot_y - 0.2}] [expr {$rfilt_out + 0.23}] [expr {$foot_y + 0.2}]
via 1 $rfilt_out $foot_y
fill m2 [expr {$rfilt_out - 0.15}] [expr {$foot_y - 0.9}] [expr {$rfilt_out + 0.15}] $foot_y
stack 2 6 [expr {$rfilt_out - 0.31}] [expr {$foot_y - 1.22}] [expr {$rfilt_out + 0.31}] [expr {$foot_y - 0.6}]
fill metal6 [expr {$array_half - 2.0}] [expr {$foot_y - 1.54}] [expr {$rfilt_out + 0.63}] [expr {$foot_y + 2.2}]
fill metal6 [expr {$bypass_x + $bypass_stack_x - 0.63}] [expr {$bypass_y + $bypass_net2_y - 0.9}] \
    [expr {-$array_half + 2.0}] [expr {$bypass_y + $bypass_net2_y + 0.9}]

# start in from the left edge, the buffer's vss to the ring, and vdd down
# the left edge on metal4 from the bus to the buffer's well
set buffer_vdd_y [expr {$bypass_y + $buffer_p_y}]
set vdd_x [expr {-$core_half + 0.35}]
fill m2 [expr {-$core_half + 1.0}] [expr {$bypass_y + $buffer_in_y - 0.15}] \
    [expr {$bypass_x + $buffer_x - 0.4}] [expr {$bypass_y + $buffer_in_y + 0.15}]
fill m1 [expr {-$ring_edge}] [expr {$bypass_y + $buffer_n_y - 1.15}] \
    [expr {$bypass_x + $buffer_x - 0.5}] [expr {$bypass_y + $buffer_n_y - 0.85}]
fill m1 [expr {$vdd_x - 0.2}] [expr {$buffer_vdd_y - 0.15}] [expr {$bypass_x + $buffer_x - 1.15}] [expr {$buffer_vdd_y + 0.15}]
stack 1 4 [expr {$vdd_x - 0.15}] [expr {$buffer_vdd_y - 0.15}] [expr {$vdd_x + 0.15}] [expr {$buffer_vdd_y + 0.15}]
fill m4 [expr {$vdd_x - 0.2}] [expr {$buffer_vdd_y - 0.2}] [expr {$vdd_x + 0.2}] [expr {$bus_vdd + 0.2}]
fill m3 [expr {$vdd_x - 0.2}] [expr {$bus_vdd - 0.3}] [expr {-$core_half + 1.0}] [expr {$bus_vdd + 0.3}]
via 3 $vdd_x $bus_vdd 0.3 0.3

# vtune across the middle on metal4
fill m4 [expr {-$core_half + 1.0}] [expr {$var_y + $vtune_y - 0.4}] [expr {$core_half - 1.0}] [expr {$var_y + $vtune_y + 0.4}]

# buses under the capacitors
foreach y [list $bus_band0 $bus_band1 $bus_vss $bus_vdd] {
    fill m3 [expr {-$core_half + 1.0}] [expr {$y - 0.3}] [expr {$core_half - 1.0}] [expr {$y + 0.3}]
}
foreach s {-1 1} {
    fill m3 [expr {$s * ($core_half - 1.0)}] [expr {$bus_vss - 0.3}] [expr {$s * ($ring_edge + 0.2)}] [expr {$bus_vss + 0.3}]
    stack 1 3 [expr {$s * $ring_edge - 0.15}] [expr {$bus_vss - 0.15}] [expr {$s * $ring_edge + 0.15}] [expr {$bus_vss + 0.15}]
}

# fixed capacitor halves: each bottom plate crosses the axis to the other
# half's top plate in the gap between them
set fix_y [expr {$caps_y + $fix_foot / 2.0}]
set cross_in [expr {$fix_gap / 2.0 - 0.84}]
set cross_out [expr {$fix_gap / 2.0 - 0.6}]
foreach s {1 -1} {
    set y [expr {$fix_y + $s * 0.22 * $fix_foot}]
    fill metal6 [expr {-$s * $cross_in}] [expr {$y - 2.32}] [expr {$s * ($fix_gap / 2.0 + 1.5)}] [expr {$y + 2.32}]
    fill metal5 [expr {-$s * ($fix_gap / 2.0 + 0.3)}] [expr {$y - 2.0}] [expr {$s * $cross_out}] [expr {$y + 2.0}]
    fill via5 [expr {-$s * ($cross_in - 0.32)}] [expr {$y - 2.0}] [expr {$s * $cross_out}] [expr {$y + 2.0}]
}

# vdd: centre-tap pad down to the vdd bus on metal4
fill metal7 -3 $pad_bottom 3 $pad_top
fill metal6 -1.5 $pad_bottom 1.5 [expr {$pad_top - 0.5}]
fill via6 -1.45 [expr {$pad_bottom + 1.6}] 1.45 [expr {$pad_top - 0.6}]
stack 4 6 -0.31 [expr {$pad_bottom + 0.5}] 0.31 [expr {$pad_bottom + 1.12}]
fill m4 -0.4 [expr {$bus_vdd - 0.3}] 0.4 [expr {$pad_bottom + 1.2}]
via 3 0 $bus_vdd 0.3 0.3

# coil ports: TopMetal2 pads over TopMetal1 tabs from the fixed capacitors'
# top plates, and TopMetal2 straps over the capacitors down to the rails
foreach s {-1 1} {
    set x [expr {$s * $fix_x}]
    fill metal6 [expr {$x - 6.0}] [expr {$caps_y + $fix_foot - 1.3}] [expr {$x + 6.0}] $pad_top
    fill metal7 [expr {$x - 6.0}] $rail_bottom [expr {$x + 6.0}] $pad_top
    fill via6 [expr {$x - 5.9}] [expr {$pad_bottom + 0.1}] [expr {$x + 5.9}] [expr {$pad_top - 0.1}]
}

# ports
port_label tank_p metal7 [expr {-$fix_x - 1.0}] [expr {$pad_top - 2.0}] [expr {-$fix_x + 1.0}] [expr {$pad_top - 1.0}]
port_label tank_n metal7 [expr {$fix_x - 1.0}] [expr {$pad_top - 2.0}] [expr {$fix_x + 1.0}] [expr {$pad_top - 1.0}]
port_label vdd metal7 -1.0 [expr {$pad_top - 2.0}] 1.0 [expr {$pad_top - 1.0}]
port_label vss metal1 -1.0 0.3 1.0 0.9
port_label vtune metal4 [expr {-$core_half + 1.0}] [expr {$var_y + $vtune_y - 0.3}] [expr {-$core_half + 2.0}] [expr {$var_y + $vtune_y + 0.3}]
port_label band1 metal3 [expr {-$core_half + 1.0}] [expr {$bus_band1 - 0.2}] [expr {-$core_half + 2.0}] [expr {$bus_band1 + 0.2}]
port_label band0 metal3 [expr {-$core_half + 1.0}] [expr {$bus_band0 - 0.2}] [expr {-$core_half + 2.0}] [expr {$bus_band0 + 0.2}]
port_label ivco metal2 [expr {-$core_half + 1.0}] [expr {$ivco_y - 0.15}] [expr {-$core_half + 2.0}] [expr {$ivco_y + 0.15}]
port_label start metal2 [expr {-$core_half + 1.0}] [expr {$bypass_y + $buffer_in_y - 0.15}] \
    [expr {-$core_half + 2.0}] [expr {$bypass_y + $buffer_in_y + 0.15}]

select top cell
puts "vco_core: [box width] x [box height] um"
file mkdir build/layout
gds write build/layout/vco_core.gds
quit -noprompt
