source [file join [file dirname [file normalize [info script]]] vco.tcl]

namespace eval phase_noise {
    namespace export leeson resonance noise_factor read_printed
    variable offset_hz 1e6
    # noise device inside each kit model's subcircuit
    variable inner {sg13_lv_nmos nsg13_lv_nmos rppd nr1}
}

# single-sideband phase noise in dBc/Hz
proc phase_noise::leeson {noise_factor kelvin power carrier q offset} {
    if {$power <= 0 || $q <= 0 || $offset <= 0 || $noise_factor < 1} {
        error "phase_noise: power, q and offset must be positive and the noise factor at least 1"
    }
    set boltzmann $vco::boltzmann
    set spread [expr {$carrier / (2.0 * $q * $offset)}]
    return [expr {10.0 * log10(2.0 * $noise_factor * $boltzmann * $kelvin / $power * (1.0 + $spread * $spread))}]
}

# resonance of an impedance sweep: the fall of the phase (radians) through
# zero nearest the peak of |Z|, with |Z| there as Rp and Q = f/2 |dphase/df|
proc phase_noise::resonance {freqs mags phases} {
    set count [llength $freqs]
    if {$count < 5 || [llength $mags] != $count || [llength $phases] != $count} {
        error "phase_noise: need equal lists of at least five points"
    }
    set peak 0
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $mags $i] > [lindex $mags $peak]} {
            set peak $i
        }
    }
    if {$peak == 0 || $peak == $count - 1} {
        error "phase_noise: the peak of |Z| lies at an end of the sweep"
    }
    set best {}
    for {set i 0} {$i < $count - 1} {incr i} {
        set p0 [lindex $phases $i]
        set p1 [lindex $phases $i+1]
        if {$p0 > 0 && $p1 <= 0 && ($best eq "" || abs($i - $peak) < abs($best - $peak))} {
            set best $i
        }
    }
    if {$best eq ""} {
        error "phase_noise: the phase never falls through zero"
    }
    set i $best
    set p0 [lindex $phases $i]
    set p1 [lindex $phases $i+1]
    set fraction [expr {$p0 / ($p0 - $p1)}]
    set f0 [lindex $freqs $i]
    set f1 [lindex $freqs $i+1]
    set frequency [expr {$f0 + $fraction * ($f1 - $f0)}]
    set rp [expr {[lindex $mags $i] + $fraction * ([lindex $mags $i+1] - [lindex $mags $i])}]
    set low [expr {max($i - 1, 0)}]
    set high [expr {min($i + 2, $count - 1)}]
    set slope [expr {([lindex $phases $high] - [lindex $phases $low]) / double([lindex $freqs $high] - [lindex $freqs $low])}]
    return [dict create frequency $frequency rp $rp q [expr {$frequency / 2.0 * abs($slope)}]]
}

# lines "name = value" of an ngspice log, as a dict
proc phase_noise::read_printed {path} {
    if {![file exists $path]} {
        error "phase_noise: no such file $path"
    }
    set handle [open $path r]
    set values {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            if {![string is double -strict $value]} {
                close $handle
                error "phase_noise: $path: not a number '$value' for $name"
            }
            dict set values $name $value
        }
    }
    close $handle
    return $values
}

# noise totals of the pair, the tail, its mirror diode and filter resistor
# in .subckt vco_core, found by their connections, since an extracted core
# names its devices and inner nets by number
proc phase_noise::devices {netlist {instance xvco}} {
    variable inner
    regsub -all {\n\+} $netlist { } netlist
    set inside 0
    set lines {}
    foreach line [split $netlist \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $fields]} continue
        if {!$inside} {
            set inside [expr {[lindex $fields 0] eq ".subckt" && [lindex $fields 1] eq "vco_core"}]
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 2
            break
        }
        lappend lines $fields
    }
    if {$inside != 2} {
        error "phase_noise: no complete .subckt vco_core"
    }

    # pair: each gate on one tank side and a channel end on the other; their
    # shared end is the tail node
    set found {pair {} tail {} diode {} filter {}}
    set tail {}
    set tail_gate {}
    foreach fields $lines {
        lassign $fields name drain gate source
        if {[lindex $fields 5] eq "sg13_lv_nmos" && $gate in {tank_p tank_n}} {
            set other [expr {$gate eq "tank_p" ? "tank_n" : "tank_p"}]
            if {$drain eq $other || $source eq $other} {
                dict lappend found pair $name
                lappend tail [expr {$drain eq $other ? $source : $drain}]
            }
        } elseif {[lindex $fields 4] eq "rppd" && "ivco" in [lrange $fields 1 2]} {
            dict lappend found filter $name
            set tail_gate [lindex [lsearch -all -inline -not -exact [lrange $fields 1 2] ivco] 0]
        }
    }
    set tail [lsort -unique $tail]
    if {[llength $tail] > 1} {
        error "phase_noise: the pair's sources are on more than one net: $tail"
    }

    foreach fields $lines {
        lassign $fields name drain gate source
        if {[lindex $fields 5] ne "sg13_lv_nmos"} continue
        if {$gate eq $tail_gate && [lsort [list $drain $source]] eq [lsort [list $tail vss]]} {
            dict lappend found tail $name
        } elseif {$drain eq "ivco" && $gate eq "ivco"} {
            dict lappend found diode $name
        }
    }

    set keys {}
    foreach part {pair tail diode filter} {
        set names [dict get $found $part]
        if {![llength $names]} {
            error "phase_noise: no $part device in vco_core"
        }
        set model [expr {$part eq "filter" ? "rppd" : "sg13_lv_nmos"}]
        foreach name $names {
            lappend keys onoise_n.$instance.$name.[dict get $inner $model]
        }
    }
    return $keys
}

# F = 1 + (pair and tail current noise referred to the tank) / (4kT / Rp);
# contributions are output densities in V^2/Hz, referred back through the
# gain that the total output and input densities give
proc phase_noise::noise_factor {printed devices rp kelvin} {
    foreach name [concat onoise_spectrum inoise_spectrum $devices] {
        if {![dict exists $printed $name]} {
            error "phase_noise: no $name in the noise run"
        }
    }
    set output [dict get $printed onoise_spectrum]
    set input [dict get $printed inoise_spectrum]
    if {$output <= 0 || $input <= 0} {
        error "phase_noise: empty noise spectrum"
    }
    set gain [expr {$output / $input}]
    set sum 0.0
    foreach name $devices {
        set sum [expr {$sum + [dict get $printed $name]}]
    }
    set tank [expr {4.0 * $vco::boltzmann * $kelvin / $rp}]
    return [expr {1.0 + $sum / $gain / $tank}]
}

# small-signal decks at the picked band and vpre: the tank's impedance with
# the tail switched off, and .noise of the running pair and tail
proc phase_noise::write_decks {folder band vpre carrier} {
    set ac [file join $folder tank_ac.sp]
    set handle [open $ac w]
    puts $handle "loaded tank with the tail off, band $band"
    puts $handle ".include [vco::setting SIGNOFF_HEADER]"
    puts $handle ".include [vco::setting SIGNOFF_NETLIST]"
    puts $handle [vco::circuit $band vtune]
    puts $handle "vtune vtune 0 $vpre"
    puts $handle "xtail_off ivco tail_off 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1"
    puts $handle "vtail_off tail_off 0 {vdd}"
    puts $handle "iac tank_n tank_p dc 0 ac 1"
    puts $handle ".control"
    puts $handle [format "ac lin 801 %.6g %.6g" [expr {0.6 * $carrier}] [expr {1.4 * $carrier}]]
    puts $handle "let impedance = mag(v(tank_p) - v(tank_n))"
    puts $handle "let phase = cph(v(tank_p) - v(tank_n))"
    puts $handle "wrdata tank_ac.txt impedance phase"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    # no klu here, because klu breaks .noise
    set noise [file join $folder pair_noise.sp]
    set handle [open $noise w]
    puts $handle "pair and tail noise at their operating point, band $band"
    puts $handle ".include [vco::setting SIGNOFF_HEADER]"
    puts $handle ".include [vco::setting SIGNOFF_NETLIST]"
    puts $handle [vco::circuit $band vtune]
    puts $handle "vtune vtune 0 $vpre"
    puts $handle "inoise tank_n tank_p dc 0 ac 1"
    puts $handle ".control"
    puts $handle "set sqrnoise"
    puts $handle [format "noise v(tank_p,tank_n) inoise lin 1 %.6g %.6g 1" \
        [expr {$carrier + $phase_noise::offset_hz}] [expr {$carrier + $phase_noise::offset_hz}]]
    puts $handle "setplot noise1"
    puts $handle "print all"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return [list $ac $noise]
}

proc phase_noise::run {} {
    variable offset_hz
    set handle [open [vco::setting SIGNOFF_NETLIST] r]
    set devices [devices [read $handle]]
    close $handle
    set kelvin [expr {[vco::setting SIGNOFF_TEMP 27] + 273.15}]

    lassign [vco::search pick] band points
    set carrier [dict get $points $band frequency]
    set amplitude [dict get $points $band amplitude]
    set vpre [format %.4g [dict get $points $band vtune]]

    set folder [file join [vco::setting SIGNOFF_DIR] small_signal]
    file mkdir $folder
    file delete [file join $folder tank_ac.txt]
    set decks [write_decks $folder $band $vpre $carrier]
    vco::run_decks $decks

    set rows [wave::read_table [file join $folder tank_ac.txt] {impedance phase}]
    set tank [resonance [wave::column $rows 0] [wave::column $rows 1] [wave::column $rows 2]]
    set rp [dict get $tank rp]
    set q [dict get $tank q]
    set printed [read_printed [file join $folder pair_noise.log]]
    set factor [noise_factor $printed $devices $rp $kelvin]
    set power [expr {$amplitude * $amplitude / (2.0 * $rp)}]
    set noise [leeson $factor $kelvin $power $carrier $q $offset_hz]

    puts "note: pn_1mhz_dbc is a Leeson estimate, with the noise factor from .noise at the oscillator's dc operating point, because ngspice has no periodic noise analysis"
    puts "note: q_loaded and rp_ohm come from the .ac phase slope of the loaded tank with the tail switched off"
    puts "band_pick = $band"
    puts [format "f0_mhz = %.3f" [expr {$carrier / 1e6}]]
    puts [format "amplitude_v = %.4f" $amplitude]
    puts [format "tank_mhz = %.3f" [expr {[dict get $tank frequency] / 1e6}]]
    puts [format "rp_ohm = %.1f" $rp]
    puts [format "q_loaded = %.3f" $q]
    puts [format "carrier_dbm = %.3f" [expr {10.0 * log10($power / 1e-3)}]]
    puts [format "noise_factor = %.3f" $factor]
    puts [format "pn_1mhz_dbc = %.2f" $noise]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {phase_noise::run} message]} {
        puts stderr "phase_noise: $message"
        exit 1
    }
}
