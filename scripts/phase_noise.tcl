source [file join [file dirname [file normalize [info script]]] vco.tcl]

namespace eval phase_noise {
    namespace export leeson resonance noise_factor read_printed sensitivity tail_term \
        power_sum spectrum
    variable offset_hz 1e6
    # noise device inside each kit model's subcircuit
    variable inner {sg13_lv_nmos nsg13_lv_nmos rppd nr1 rhigh nr1}
    # the tail current is moved this far either side for df/dI
    variable tail_step 0.05
    # window of the df/dI runs, after start has opened the tail filter's bypass
    variable window {90e-9 130e-9}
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

# the pair, the tail, its mirror diode and the filter resistors of
# .subckt vco_core, found by their connections, since an extracted core names
# its devices and inner nets by number
proc phase_noise::parts {netlist} {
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
    foreach fields $lines {
        lassign $fields name drain gate source
        if {[lindex $fields 5] eq "sg13_lv_nmos" && $gate in {tank_p tank_n}} {
            set other [expr {$gate eq "tank_p" ? "tank_n" : "tank_p"}]
            if {$drain eq $other || $source eq $other} {
                dict lappend found pair $name
                lappend tail [expr {$drain eq $other ? $source : $drain}]
            }
        } elseif {[lindex $fields 4] in {rppd rhigh}} {
            dict lappend found filter $name
        }
    }
    set tail [lsort -unique $tail]
    if {[llength $tail] > 1} {
        error "phase_noise: the pair's sources are on more than one net: $tail"
    }

    # tail: from the pair's sources to vss; diode: drain and gate on ivco
    foreach fields $lines {
        lassign $fields name drain gate source
        if {[lindex $fields 5] ne "sg13_lv_nmos"} continue
        if {$gate ne $tail && [lsort [list $drain $source]] eq [lsort [list $tail vss]]} {
            dict lappend found tail $name
        } elseif {$drain eq "ivco" && $gate eq "ivco"} {
            dict lappend found diode $name
        }
    }

    dict for {part names} $found {
        if {![llength $names]} {
            error "phase_noise: no $part device in vco_core"
        }
    }
    return $found
}

# noise keys of those devices in a .noise run, in the order pair, tail,
# diode, filter
proc phase_noise::noise_keys {found {instance xvco}} {
    variable inner
    set keys {}
    foreach part {pair tail diode filter} {
        set model [expr {$part eq "filter" ? "rppd" : "sg13_lv_nmos"}]
        foreach name [dict get $found $part] {
            lappend keys onoise_n.$instance.$name.[dict get $inner $model]
        }
    }
    return $keys
}

proc phase_noise::devices {netlist {instance xvco}} {
    return [noise_keys [parts $netlist] $instance]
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

# df/dI of the tail from two runs, each a dict of its mean tail current
# (A) and frequency (Hz)
proc phase_noise::sensitivity {low high} {
    foreach run [list $low $high] {
        foreach name {current frequency} {
            if {![dict exists $run $name] || ![string is double -strict [dict get $run $name]]} {
                error "phase_noise: no $name in a df/dI run"
            }
        }
    }
    set step [expr {[dict get $high current] - [dict get $low current]}]
    set mean [expr {([dict get $high current] + [dict get $low current]) / 2.0}]
    if {$mean <= 0 || $step <= 0.01 * $mean} {
        error "phase_noise: the tail current moved from [dict get $low current] to [dict get $high current] A"
    }
    return [expr {([dict get $high frequency] - [dict get $low frequency]) / $step}]
}

# single-sideband phase noise in dBc/Hz from the tail current's noise
# density (A^2/Hz) through df/dI: K_I^2 S_I / (2 fm^2)
proc phase_noise::tail_term {sensitivity density offset} {
    if {$density <= 0 || $offset <= 0} {
        error "phase_noise: the tail noise density and the offset must be positive"
    }
    if {$sensitivity == 0} {
        error "phase_noise: no frequency sensitivity to the tail current"
    }
    return [expr {10.0 * log10($sensitivity * $sensitivity * $density / (2.0 * $offset * $offset))}]
}

# power sum of levels in dB
proc phase_noise::power_sum {levels} {
    if {![llength $levels]} {
        error "phase_noise: nothing to sum"
    }
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + pow(10.0, $level / 10.0)}]
    }
    return [expr {10.0 * log10($sum)}]
}

# a density table {frequency value ...} read at one frequency, linear in
# log-log between its points; outside the table is an error
proc phase_noise::interpolate {table frequency} {
    set points [lsort -real -index 0 $table]
    if {[llength $points] < 2} {
        error "phase_noise: fewer than two points in the noise table"
    }
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first f0 v0
        lassign $second f1 v1
        if {$frequency >= $f0 && $frequency <= $f1} {
            if {$v0 <= 0 || $v1 <= 0 || $f0 <= 0 || $f1 <= $f0} {
                error "phase_noise: the noise table is not positive and rising in frequency"
            }
            set weight [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [expr {exp(log($v0) + $weight * log($v1 / $v0))}]
        }
    }
    error "phase_noise: $frequency Hz lies outside the noise table"
}

# the vco's phase noise at each offset: Leeson and the tail term, power
# summed; terms is the dict that phase_noise::measure returns
proc phase_noise::spectrum {terms offsets} {
    set rows {}
    foreach offset $offsets {
        set leeson [leeson [dict get $terms noise_factor] [dict get $terms kelvin] \
            [dict get $terms power] [dict get $terms carrier] [dict get $terms q] $offset]
        set density [interpolate [dict get $terms tail_spectrum] $offset]
        set tail [tail_term [dict get $terms k_i] $density $offset]
        lappend rows [list $offset $leeson $tail [power_sum [list $leeson $tail]]]
    }
    return $rows
}

# the loaded vco with an ammeter in the coil's centre tap, which carries the
# whole tail current, and one in ivco, between the bias and the core; with
# held, start is high from the beginning
proc phase_noise::probed_circuit {band {held 0}} {
    set text [vco::circuit $band vtune]
    set probes {
        "xcoil tank_p tank_n vdd coil" "xcoil tank_p tank_n centre coil\nvtail_sense vdd centre 0"
        "ivco start vco_core" "ivco_core start vco_core\nvivco_sense ivco ivco_core 0"
    }
    if {$held} {
        lappend probes "vstart start_source 0 pwl(0 0 70n 0 70.2n {vdd})" "vstart start_source 0 {vdd}"
    }
    foreach {from to} $probes {
        if {[string first $from $text] < 0} {
            error "phase_noise: no '$from' in the vco circuit"
        }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# small-signal decks at the picked band and vpre: the tank's impedance with
# the tail switched off, .noise of the running pair and tail, and .noise of
# the tail current at 1 MHz and over 1 kHz to 100 MHz. start is held high in
# the last two, so that the tail filter's bypass is open as in the loop.
proc phase_noise::write_decks {folder band vpre carrier} {
    variable offset_hz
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
        [expr {$carrier + $offset_hz}] [expr {$carrier + $offset_hz}]]
    puts $handle "setplot noise1"
    puts $handle "print all"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    set decks [list $ac $noise]
    foreach {name sweep} [list tail_noise [format "lin 1 %.6g %.6g 1" $offset_hz $offset_hz] \
            tail_spectrum "dec 10 1e3 1e8"] {
        set path [file join $folder $name.sp]
        set handle [open $path w]
        puts $handle "tail current noise at the operating point, band $band"
        puts $handle ".include [vco::setting SIGNOFF_HEADER]"
        puts $handle ".include [vco::setting SIGNOFF_NETLIST]"
        puts $handle [probed_circuit $band 1]
        puts $handle "vtune vtune 0 $vpre"
        puts $handle "htail_sense tail_sense 0 vtail_sense 1"
        puts $handle "vnoise_input noise_input 0 dc 0 ac 1"
        puts $handle "rnoise_input noise_input 0 1k"
        puts $handle ".control"
        puts $handle "set sqrnoise"
        puts $handle "op"
        puts $handle "print i(vtail_sense) i(vivco_sense)"
        puts $handle "noise v(tail_sense) vnoise_input $sweep"
        if {$name eq "tail_noise"} {
            puts $handle "setplot noise1"
            puts $handle "print all"
        } else {
            puts $handle "setplot noise1"
            puts $handle "wrdata tail_spectrum.txt onoise_spectrum"
        }
        puts $handle ".endc"
        puts $handle ".end"
        close $handle
        lappend decks $path
    }
    return $decks
}

# two short runs of the loaded vco with the bias's current into ivco moved
# by -step and +step of what it is; each writes the tank voltage and prints
# the mean tail current over the window. Two runs each settled from en, not
# one run with a step: through the bypass's resistance a step took over 40 ns
# to settle and read K_I 25% low.
proc phase_noise::sensitivity_decks {folder band vpre ivco} {
    variable tail_step
    variable window
    lassign $window from to
    set decks {}
    foreach name {low high} sign {-1 1} {
        set path [file join $folder tail_$name.sp]
        set handle [open $path w]
        puts $handle "loaded vco with the tail current moved, band $band"
        puts $handle ".include [vco::setting SIGNOFF_HEADER]"
        puts $handle ".include [vco::setting SIGNOFF_NETLIST]"
        puts $handle ".option seed=[vco::seed] method=trap"
        puts $handle [probed_circuit $band]
        puts $handle "rtune vpre vtune 1.4k"
        puts $handle [format "iextra 0 ivco_core dc %.6g" [expr {$sign * $tail_step * $ivco}]]
        puts $handle ".save v(tank_p) v(tank_n) i(vtail_sense)"
        puts $handle ".control"
        puts $handle [format "tran 20p %.4g 0 20p" $to]
        puts $handle [format "meas tran tail_a avg i(vtail_sense) from=%.4g to=%.4g" $from $to]
        puts $handle "print tail_a"
        puts $handle "let vd = v(tank_p) - v(tank_n)"
        puts $handle "wrdata tail_$name.txt vd"
        puts $handle ".endc"
        puts $handle ".end"
        close $handle
        lappend decks $path
    }
    return $decks
}

# the vco's noise terms in the picked band at the bias's own vpre: Leeson's
# factors, df/dI of the tail and the tail current's noise density. A bench
# that has run vco::search already passes its result, so that the search is
# not run twice.
proc phase_noise::measure {{label pick} {search {}}} {
    variable offset_hz
    variable window
    set handle [open [vco::setting SIGNOFF_NETLIST] r]
    set found [parts [read $handle]]
    close $handle
    set devices [noise_keys $found]
    set kelvin [expr {[vco::setting SIGNOFF_TEMP 27] + 273.15}]

    if {$search eq ""} {
        set search [vco::search $label]
    }
    lassign $search band points
    set carrier [dict get $points $band frequency]
    set amplitude [dict get $points $band amplitude]
    set vpre [format %.4g [dict get $points $band vtune]]

    set folder [file join [vco::setting SIGNOFF_DIR] ${label}_noise]
    file mkdir $folder
    file delete {*}[glob -nocomplain -directory $folder *.txt *.log]
    vco::run_decks [write_decks $folder $band $vpre $carrier]

    set rows [wave::read_table [file join $folder tank_ac.txt] {impedance phase}]
    set tank [resonance [wave::column $rows 0] [wave::column $rows 1] [wave::column $rows 2]]
    set rp [dict get $tank rp]
    set printed [read_printed [file join $folder pair_noise.log]]
    set factor [noise_factor $printed $devices $rp $kelvin]

    # tail current noise, its parts and the dc currents
    set printed [read_printed [file join $folder tail_noise.log]]
    foreach name {onoise_spectrum i(vtail_sense) i(vivco_sense)} {
        if {![dict exists $printed $name]} {
            error "phase_noise: no $name in the tail noise run"
        }
    }
    set density [dict get $printed onoise_spectrum]
    set ivco [expr {abs([dict get $printed i(vivco_sense)])}]
    set parts {}
    set named 0.0
    foreach part {tail diode filter} {
        set sum 0.0
        foreach key [noise_keys [dict create pair {} tail {} diode {} filter {} $part [dict get $found $part]]] {
            if {![dict exists $printed $key]} {
                error "phase_noise: no $key in the tail noise run"
            }
            set sum [expr {$sum + [dict get $printed $key]}]
        }
        dict set parts $part $sum
        set named [expr {$named + $sum}]
    }
    dict set parts rest [expr {max($density - $named, 0.0)}]
    set spectrum {}
    foreach row [wave::read_table [file join $folder tail_spectrum.txt] {noise}] {
        lappend spectrum [list [lindex $row 0] [lindex $row 1]]
    }

    # df/dI from the two runs with the tail moved either side
    set decks [sensitivity_decks $folder $band $vpre $ivco]
    vco::run_decks $decks
    lassign $window from to
    set runs {}
    foreach name {low high} deck $decks {
        set log [file rootname $deck].log
        set current [dict get [read_printed $log] tail_a]
        set rows [wave::read_table [file join $folder tail_$name.txt] {vd}]
        if {[lindex $rows end 0] < $to * 0.999} {
            error "phase_noise: the $name run stopped at [lindex $rows end 0] s"
        }
        lassign [vco::window $rows 1 $from $to] times values
        lappend runs [dict create current [expr {abs($current)}] frequency [vco::frequency $times $values]]
    }
    lassign $runs low high

    return [dict create band $band carrier $carrier amplitude $amplitude vpre $vpre \
        rp $rp q [dict get $tank q] tank_frequency [dict get $tank frequency] \
        power [expr {$amplitude * $amplitude / (2.0 * $rp)}] noise_factor $factor kelvin $kelvin \
        k_i [sensitivity $low $high] tail_low $low tail_high $high ivco $ivco \
        tail_density $density tail_parts $parts tail_spectrum $spectrum]
}

proc phase_noise::run {} {
    variable offset_hz
    set terms [measure]
    lassign [lindex [spectrum $terms [list $offset_hz]] 0] - leeson tail total
    set low [dict get $terms tail_low]
    set high [dict get $terms tail_high]
    set mean [expr {([dict get $low current] + [dict get $high current]) / 2.0}]

    puts "note: pn_1mhz_dbc is a Leeson estimate, with the noise factor from .noise at the oscillator's dc operating point, because ngspice has no periodic noise analysis, power summed with the tail current's term K_I^2 S_I / (2 fm^2), S_I from .noise of the tail current at the dc point and K_I from two transients with the tail moved either side"
    puts "note: q_loaded and rp_ohm come from the .ac phase slope of the loaded tank with the tail switched off"
    puts "band_pick = [dict get $terms band]"
    puts [format "f0_mhz = %.3f" [expr {[dict get $terms carrier] / 1e6}]]
    puts [format "amplitude_v = %.4f" [dict get $terms amplitude]]
    puts [format "tank_mhz = %.3f" [expr {[dict get $terms tank_frequency] / 1e6}]]
    puts [format "rp_ohm = %.1f" [dict get $terms rp]]
    puts [format "q_loaded = %.3f" [dict get $terms q]]
    puts [format "carrier_dbm = %.3f" [expr {10.0 * log10([dict get $terms power] / 1e-3)}]]
    puts [format "noise_factor = %.3f" [dict get $terms noise_factor]]
    puts [format "ivco_ua = %.2f" [expr {[dict get $terms ivco] * 1e6}]]
    puts [format "tail_ma = %.4f" [expr {$mean * 1e3}]]
    puts [format "tail_step_pct = %.2f" [expr {50.0 * ([dict get $high current] - [dict get $low current]) / $mean}]]
    puts [format "k_i_mhz_per_ma = %.4f" [expr {[dict get $terms k_i] / 1e9}]]
    puts [format "tail_noise_pa = %.2f" [expr {sqrt([dict get $terms tail_density]) * 1e12}]]
    dict for {part value} [dict get $terms tail_parts] {
        puts [format "tail_noise_%s_pa = %.2f" $part [expr {sqrt($value) * 1e12}]]
    }
    puts [format "pn_leeson_1mhz_dbc = %.2f" $leeson]
    puts [format "pn_tail_1mhz_dbc = %.2f" $tail]
    puts [format "pn_1mhz_dbc = %.2f" $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {phase_noise::run} message]} {
        puts stderr "phase_noise: $message"
        exit 1
    }
}
