source [file join [file dirname [file normalize [info script]]] vco.tcl]

namespace eval loop {
    namespace export read_impedance open_loop margin kvco figures
    variable ratio 32
    variable ref_hz 28.625e6
    variable plan_icp 0.5e-3
    variable plan_kvco 150e6
    variable pi 3.14159265358979323846
}

# .ac table of v(vtune) for 1 A into vcp: frequency, real and imaginary parts
proc loop::read_impedance {path} {
    set rows [wave::read_table $path {real imaginary}]
    set table {}
    set previous 0.0
    foreach row $rows {
        lassign $row frequency real imaginary
        if {$frequency <= $previous} {
            error "loop: $path: frequency $frequency does not rise"
        }
        set previous $frequency
        lappend table [list $frequency $real $imaginary]
    }
    return $table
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

# 1 A into vcp with the vco's own tuning input on vtune, in the picked band.
# vcp is held at vpre through 1 Gohm, far above the filter's impedance.
proc loop::filter_deck {path band vpre} {
    set band1 [expr {$band >> 1 ? "{vdd}" : 0}]
    set band0 [expr {$band & 1 ? "{vdd}" : 0}]
    set handle [open $path w]
    header $handle "loop filter impedance into vtune, band $band"
    puts $handle [string map [list @BAND1@ $band1 @BAND0@ $band0 @VPRE@ $vpre] {
ven en_source 0 {vdd}
ren en_source en 1k
vband1 band1_source 0 @BAND1@
rband1 band1_source band1 1k
vband0 band0_source 0 @BAND0@
rband0 band0_source band0 1k

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xvco vdd 0 tank_p tank_n vtune band1 band0 ivco vco_core
xcoil tank_p tank_n vdd coil
xfilter vcp vc2 vtune 0 loop_filter
vhold hold 0 @VPRE@
rhold hold vcp 1e9
iinject 0 vcp dc 0 ac 1
}]
    puts $handle [mirror_loads {idiv iconv icp iamp}]
    puts $handle {
.control
ac dec 50 10k 100meg
let real_part = real(v(vtune))
let imaginary_part = imag(v(vtune))
wrdata impedance.txt real_part imaginary_part
.endc
.end}
    close $handle
}

proc loop::run {} {
    variable plan_icp
    variable plan_kvco
    set vdd [vco::setting SIGNOFF_VDD]
    set vpre [expr {round(($vdd - 0.6) * 1000) / 1000.0}]
    set levels [list [expr {$vpre - 0.05}] $vpre [expr {$vpre + 0.05}]]

    # vco gain at vpre in the band nearest the target
    set results [vco::sweep {0 1 2 3} $levels 80e-9 30e-9 loop_vco]
    set at_vpre {}
    dict for {band points} $results {
        dict set at_vpre $band [dict get [lindex $points 1] frequency]
    }
    set band [vco::pick_band $at_vpre]
    set low [lindex [dict get $results $band] 0]
    set high [lindex [dict get $results $band] 2]
    set kvco [kvco [list [dict get $low vtune] [dict get $low frequency]] \
        [list [dict get $high vtune] [dict get $high frequency]]]

    # pump current and filter impedance
    set decks {}
    foreach name {pump filter} {
        set folder [file join [vco::setting SIGNOFF_DIR] loop_$name]
        file mkdir $folder
        file delete -force {*}[glob -nocomplain -directory $folder *]
        lappend decks [file join $folder run.sp]
    }
    lassign $decks pump filter
    pump_deck $pump $vpre
    filter_deck $filter $band $vpre
    vco::run_decks $decks

    set currents [figures [file join [file dirname $pump] run.log] {idle_a up_a dn_a}]
    set up [expr {[dict get $currents up_a] - [dict get $currents idle_a]}]
    set down [expr {[dict get $currents idle_a] - [dict get $currents dn_a]}]
    if {$up <= 0 || $down <= 0} {
        error "loop: pump currents up $up A and down $down A"
    }
    set icp [expr {($up + $down) / 2.0}]
    set table [read_impedance [file join [file dirname $filter] impedance.txt]]
    lassign [margin $table $icp $kvco] fc phase_margin

    puts "band_pick = $band"
    puts [format "f_vpre_mhz = %.3f" [expr {[dict get $at_vpre $band] / 1e6}]]
    puts [format "kvco_mhz_per_v = %.3f" [expr {$kvco / 1e6}]]
    puts [format "icp_up_ua = %.2f" [expr {$up * 1e6}]]
    puts [format "icp_dn_ua = %.2f" [expr {$down * 1e6}]]
    puts [format "icp_ua = %.2f" [expr {$icp * 1e6}]]
    puts [format "gain_ratio = %.4f" [expr {$icp * $kvco / ($plan_icp * $plan_kvco)}]]
    puts [format "fc_mhz = %.4f" [expr {$fc / 1e6}]]
    puts [format "phase_margin_deg = %.2f" $phase_margin]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::run} message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
