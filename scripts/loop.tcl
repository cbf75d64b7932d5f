source [file join [file dirname [file normalize [info script]]] vco.tcl]
source [file join [file dirname [file normalize [info script]]] carrier_noise.tcl]

namespace eval loop {
    namespace export impedance frequencies open_loop margin kvco figures elements
    variable ratio 32
    variable ref_hz 28.625e6
    variable plan_icp 0.5e-3
    variable plan_kvco 150e6
    variable pi 3.14159265358979323846
    variable ac_hz 1e6
}

# transimpedance from pump current into vcp to vtune, from the filter's state
# equations: C1 at vcp, R2 to C2 at vc2, R3 to C3 at vtune; one row of
# frequency, real and imaginary parts for each frequency
proc loop::impedance {elements frequencies} {
    variable pi
    foreach name {c1 r2 c2 r3 c3} {
        if {![dict exists $elements $name] || ![string is double -strict [dict get $elements $name]]
                || [dict get $elements $name] < 0} {
            error "loop: no value for the filter's $name"
        }
        set $name [dict get $elements $name]
    }
    set table {}
    foreach frequency $frequencies {
        set omega [expr {2.0 * $pi * $frequency}]
        # admittance at vcp: j w C1 + 1 / (R2 + 1 / (j w C2)) + j w C3 / (1 + j w R3 C3)
        set real2 [expr {$omega * $omega * $c2 * $c2 * $r2 / (1.0 + pow($omega * $r2 * $c2, 2))}]
        set imaginary2 [expr {$omega * $c2 / (1.0 + pow($omega * $r2 * $c2, 2))}]
        set real3 [expr {$omega * $omega * $c3 * $c3 * $r3 / (1.0 + pow($omega * $r3 * $c3, 2))}]
        set imaginary3 [expr {$omega * $c3 / (1.0 + pow($omega * $r3 * $c3, 2))}]
        set real [expr {$real2 + $real3}]
        set imaginary [expr {$omega * $c1 + $imaginary2 + $imaginary3}]
        # vtune is vcp divided down by 1 + j w R3 C3
        set divider_real 1.0
        set divider_imaginary [expr {$omega * $r3 * $c3}]
        set denominator_real [expr {$real * $divider_real - $imaginary * $divider_imaginary}]
        set denominator_imaginary [expr {$real * $divider_imaginary + $imaginary * $divider_real}]
        set norm [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
        if {$norm <= 0} {
            error "loop: the filter has no admittance at $frequency Hz"
        }
        lappend table [list $frequency [expr {$denominator_real / $norm}] [expr {-$denominator_imaginary / $norm}]]
    }
    return $table
}

proc loop::frequencies {low high per_decade} {
    set count [expr {round(log10($high / $low) * $per_decade)}]
    set frequencies {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$low * pow(10.0, $i / double($per_decade))}]
    }
    return $frequencies
}

# magnitude and unwrapped phase in degrees of Icp Kvco Z / (N s) with the
# sampling delay of half a reference period, for kvco in Hz/V
proc loop::open_loop {table icp kvco {ratio {}} {ref_hz {}}} {
    variable pi
    if {$ratio eq ""} {
        set ratio $loop::ratio
    }
    if {$ref_hz eq ""} {
        set ref_hz $loop::ref_hz
    }
    if {$icp <= 0 || $kvco <= 0} {
        error "loop: pump current $icp and vco gain $kvco must be positive"
    }
    set delay [expr {0.5 / $ref_hz}]
    set points {}
    set last {}
    foreach row $table {
        lassign $row frequency real imaginary
        set omega [expr {2.0 * $pi * $frequency}]
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$last ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $last) / 360.0)}]
        } elseif {$phase > 0} {
            set phase [expr {$phase - 360.0}]
        }
        set last $phase
        set magnitude [expr {$icp * $kvco * hypot($real, $imaginary) / ($ratio * $omega)}]
        lappend points [list $frequency $magnitude \
            [expr {$phase - 90.0 - $omega * $delay * 180.0 / $pi}]]
    }
    return $points
}

# unity-gain frequency and phase margin, interpolated in log frequency. The
# gain must cross 1 exactly once inside the table.
proc loop::margin {table icp kvco {ratio {}} {ref_hz {}}} {
    set points [open_loop $table $icp $kvco $ratio $ref_hz]
    if {[llength $points] < 2} {
        error "loop: fewer than two frequencies"
    }
    set found {}
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first f0 m0 p0
        lassign $second f1 m1 p1
        if {($m0 >= 1.0) != ($m1 >= 1.0)} {
            if {$found ne ""} {
                error "loop: the gain crosses 1 more than once"
            }
            set weight [expr {log($m0) / (log($m0) - log($m1))}]
            set fc [expr {exp(log($f0) + $weight * (log($f1) - log($f0)))}]
            set phase [expr {$p0 + $weight * ($p1 - $p0)}]
            set found [list $fc [expr {180.0 + $phase}]]
        }
    }
    if {$found eq ""} {
        error "loop: the gain does not cross 1 between [lindex $points 0 0] and [lindex $points end 0] Hz"
    }
    return $found
}

# slope between the points either side of vpre, which must be positive
proc loop::kvco {low high} {
    lassign $low v0 f0
    lassign $high v1 f1
    if {$v1 <= $v0} {
        error "loop: vtune points $v0 and $v1 are not in order"
    }
    set slope [expr {($f1 - $f0) / double($v1 - $v0)}]
    if {$slope <= 0} {
        error "loop: frequency falls with vtune ($slope Hz/V)"
    }
    return $slope
}

# name = number lines of an ngspice log, each name exactly once
proc loop::figures {path names} {
    if {![file exists $path]} {
        error "loop: no such log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values {}
    foreach name $names {
        set matches [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $text]
        if {[llength $matches] != 2} {
            error "loop: $path: [expr {[llength $matches] / 2}] values of $name"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value]} {
            error "loop: $path: $name is '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# mirror inputs of the blocks that a deck leaves out, as diode-connected nmos
proc loop::mirror_loads {pins} {
    set lines {}
    foreach pin $pins {
        lappend lines "x${pin}_load $pin $pin 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
    }
    return [join $lines \n]
}

proc loop::header {handle title} {
    puts $handle $title
    puts $handle ".include [vco::setting SIGNOFF_HEADER]"
    puts $handle ".include [vco::setting SIGNOFF_NETLIST]"
    puts $handle ".option seed=[vco::seed]"
    puts $handle "vsupply vdd 0 {vdd}"
}

# pump into vcp held at vpre, idle and then with up and dn on in turn. The
# pfd outputs come from sources through 500 ohm with 100 ps edges.
proc loop::pump_deck {path vpre} {
    set handle [open $path w]
    header $handle "loop pump current at vpre"
    puts $handle [string map [list @VPRE@ $vpre] {
ven en_source 0 pwl(0 0 1n 0 1.2n {vdd})
ren en_source en 1k
vstart start_source 0 pwl(0 0 120n 0 120.2n {vdd})
rstart start_source start 1k
vup up_source 0 pwl(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)
rup up_source up 500
vupb upb_source 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd})
rupb upb_source upb 500
vdn dn_source 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0)
rdn dn_source dn 500
vdnb dnb_source 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 400n 0 400.1n {vdd})
rdnb dnb_source dnb 500

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xcp vdd 0 up upb dn dnb start icp iamp vpre vcp vc2 cp
xfilter vcp vc2 vtune 0 loop_filter
vforce vcp 0 @VPRE@
}]
    puts $handle [mirror_loads {ivco idiv iconv}]
    puts $handle {
.save i(vforce)
.tran 100p 400n
.control
run
meas tran idle_a avg i(vforce) from=160n to=200n
meas tran up_a avg i(vforce) from=260n to=300n
meas tran dn_a avg i(vforce) from=360n to=400n
.endc
.end}
    close $handle
}

# filter elements at one frequency: vcp, vc2 and vtune are each held by a
# source, and one at a time carries 1 V of ac. The pump is idle on vcp and
# the vco of the picked band loads vtune.
proc loop::element_deck {path band vpre} {
    variable ac_hz
    set band1 [expr {$band >> 1 ? "{vdd}" : 0}]
    set band0 [expr {$band & 1 ? "{vdd}" : 0}]
    set handle [open $path w]
    header $handle "loop filter elements, band $band"
    puts $handle [string map [list @BAND1@ $band1 @BAND0@ $band0 @VPRE@ $vpre] {
.param on_vcp = 1
.param on_vc2 = 0
.param on_vtune = 0
ven en_source 0 {vdd}
ren en_source en 1k
vstart start_source 0 {vdd}
rstart start_source start 1k
vband1 band1_source 0 @BAND1@
rband1 band1_source band1 1k
vband0 band0_source 0 @BAND0@
rband0 band0_source band0 1k
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xcp vdd 0 up upb dn dnb start icp iamp vpre vcp vc2 cp
xfilter vcp vc2 vtune 0 loop_filter
xvco vdd 0 tank_p tank_n vtune band1 band0 ivco start vco_core
xcoil tank_p tank_n vdd coil
vhold_vcp vcp 0 dc @VPRE@ ac {on_vcp}
vhold_vc2 vc2 0 dc @VPRE@ ac {on_vc2}
vhold_vtune vtune 0 dc @VPRE@ ac {on_vtune}
}]
    puts $handle [loop::mirror_loads {idiv iconv}]
    set sweep [format "ac lin 1 %g %g" $ac_hz $ac_hz]
    puts $handle [string map [list @SWEEP@ $sweep] {
.control
@SWEEP@
let vcp_im = imag(i(vhold_vcp))
let vc2_re = real(i(vhold_vc2))
let vtune_re = real(i(vhold_vtune))
echo "vcp_im = $&vcp_im"
echo "vc2_re = $&vc2_re"
echo "vtune_re = $&vtune_re"
alterparam on_vcp = 0
alterparam on_vc2 = 1
reset
@SWEEP@
let c2_im = imag(i(vhold_vc2))
echo "c2_im = $&c2_im"
alterparam on_vc2 = 0
alterparam on_vtune = 1
reset
@SWEEP@
let c3_im = imag(i(vhold_vtune))
echo "c3_im = $&c3_im"
.endc
.end}]
    close $handle
}

# element values from the source currents of the filter deck. Each current
# is the admittance seen from its node, and its sign only says which way it
# flows, so magnitudes are taken.
proc loop::elements {log} {
    variable ac_hz
    variable pi
    set currents [figures $log {vcp_im vc2_re vtune_re c2_im c3_im}]
    set omega [expr {2.0 * $pi * $ac_hz}]
    set values {}
    foreach {name current kind} {c1 vcp_im c r2 vc2_re r r3 vtune_re r c2 c2_im c c3 c3_im c} {
        set amps [expr {abs([dict get $currents $current])}]
        if {$amps <= 0} {
            error "loop: no current for $name in $log"
        }
        dict set values $name [expr {$kind eq "c" ? $amps / $omega : 1.0 / $amps}]
    }
    return $values
}

proc loop::run {} {
    variable plan_icp
    variable plan_kvco
    variable ref_hz
    set vdd [vco::setting SIGNOFF_VDD]
    set vpre [expr {round(($vdd - 0.6) * 1000) / 1000.0}]
    set levels [list [expr {$vpre - 0.05}] [expr {$vpre + 0.05}]]

    # band picked at the bias's own vpre, as the lock bench picks it
    set search [vco::search loop_pick]
    lassign $search band points
    set f_vpre [dict get $points $band frequency]

    # vco gain about vpre in that band, pump current and filter elements;
    # the pump's noise, the pfd's reset pulse and the divider's edge
    set work [vco::setting SIGNOFF_DIR]
    foreach name {vco pump filter carrier} {
        set folder [file join $work loop_$name]
        file mkdir $folder
        file delete -force {*}[glob -nocomplain -directory $folder *]
    }
    set noise [file join $work loop_carrier]
    set decks [concat [lmap name {vco pump filter} {file join $work loop_$name run.sp}] \
        [lmap name {pump_noise pfd_reset divider_edge} {file join $noise $name.sp}]]
    lassign $decks gain pump filter pump_noise pfd_reset divider_edge
    set stop [vco::deck $gain $band $levels]
    pump_deck $pump $vpre
    element_deck $filter $band $vpre
    carrier::pump_deck $pump_noise $vpre
    carrier::reset_deck $pfd_reset
    carrier::edge_deck $divider_edge $f_vpre [dict get $points $band amplitude]
    vco::run_decks $decks

    set rows [wave::read_table [file join [file dirname $gain] tank.txt] {vd vtune}]
    if {[lindex $rows end 0] < $stop * 0.999} {
        error "loop: the vco run stopped at [lindex $rows end 0] s"
    }
    lassign [vco::settle $rows 80e-9 30e-9 2] low high
    set kvco [kvco [list [dict get $low vtune] [dict get $low frequency]] \
        [list [dict get $high vtune] [dict get $high frequency]]]

    set currents [figures [file join [file dirname $pump] run.log] {idle_a up_a dn_a}]
    set up [expr {[dict get $currents up_a] - [dict get $currents idle_a]}]
    set down [expr {[dict get $currents idle_a] - [dict get $currents dn_a]}]
    if {$up <= 0 || $down <= 0} {
        error "loop: pump currents up $up A and down $down A"
    }
    set icp [expr {($up + $down) / 2.0}]
    set elements [elements [file join [file dirname $filter] run.log]]
    lassign [margin [impedance $elements [frequencies 1e4 1e8 50]] $icp $kvco] fc phase_margin

    # the vco's own noise in the band picked above, and the divider's noise
    # at the edge's common mode
    set terms [phase_noise::measure loop_pick $search]
    set edge [carrier::edge $noise]
    set deck [file join $noise divider_noise.sp]
    carrier::edge_noise_deck $deck [dict get $edge common]
    vco::run_decks [list $deck]
    set inputs [dict merge [carrier::pump_and_reset $noise] [dict create elements $elements \
        icp $icp kvco $kvco kelvin [dict get $terms kelvin] vco $terms \
        timing_spectrum [carrier::timing $noise [dict get $edge slew]]]]
    set curve [carrier::spectrum $inputs [frequencies {*}$carrier::curve]]
    set at_1mhz [lrange [lindex [carrier::spectrum $inputs {1e6}] 0] 1 end]

    puts "band_pick = $band"
    puts [format "f_vpre_mhz = %.3f" [expr {$f_vpre / 1e6}]]
    puts [format "kvco_mhz_per_v = %.3f" [expr {$kvco / 1e6}]]
    puts [format "icp_up_ua = %.2f" [expr {$up * 1e6}]]
    puts [format "icp_dn_ua = %.2f" [expr {$down * 1e6}]]
    puts [format "icp_ua = %.2f" [expr {$icp * 1e6}]]
    puts [format "gain_ratio = %.4f" [expr {$icp * $kvco / ($plan_icp * $plan_kvco)}]]
    foreach name {c1 r2 c2 r3 c3} {
        puts [format "%s = %.5g" $name [dict get $elements $name]]
    }
    puts [format "fc_mhz = %.4f" [expr {$fc / 1e6}]]
    puts [format "phase_margin_deg = %.2f" $phase_margin]

    puts "note: pn_locked_1mhz_dbc is a linear sum of the vco, R2, R3, the pump while up and dn are both on, the reference and the divider through the loop's equations, and the pump's and the divider's noise are estimates from .noise, because ngspice has no periodic noise analysis"
    puts [format "note: the reference is taken as a crystal oscillator with a floor of %.1f dBc/Hz and a 1/f corner at %g kHz, and the prescaler's last latch and the counter's flip-flop as %g fs rms of white jitter on fb" \
        $carrier::reference_floor [expr {$carrier::reference_corner / 1e3}] [expr {$carrier::logic_jitter * 1e15}]]
    puts [format "reset_ps = %.1f" [expr {[dict get $inputs reset] * 1e12}]]
    puts [format "pump_duty_pct = %.3f" [expr {[dict get $inputs duty] * 100.0}]]
    puts [format "pump_noise_1mhz_pa = %.2f" [expr {sqrt([phase_noise::interpolate [dict get $inputs pump_spectrum] 1e6]) * 1e12}]]
    puts [format "edge_common_v = %.4f" [dict get $edge common]]
    puts [format "edge_slew_v_per_ns = %.3f" [expr {[dict get $edge slew] * 1e-9}]]
    set folded [carrier::folded [dict get $inputs timing_spectrum] $ref_hz]
    puts [format "edge_jitter_fs = %.1f" [expr {sqrt($folded * $ref_hz / 2.0) * 1e15}]]
    puts [format "pn_vco_1mhz_dbc = %.2f" [lindex $at_1mhz 0]]
    foreach name {vco r2 r3 pump reference divider} level [lrange $at_1mhz 1 end-1] {
        puts [format "pn_locked_%s_1mhz_dbc = %.2f" $name $level]
    }
    puts [format "pn_locked_1mhz_dbc = %.2f" [lindex $at_1mhz end]]
    puts "locked_curve: offset_hz vco_alone vco r2 r3 pump reference divider locked"
    foreach row $curve {
        puts "locked_curve: [format %.5g [lindex $row 0]] [join [lmap level [lrange $row 1 end] {format %.2f $level}]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::run} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
