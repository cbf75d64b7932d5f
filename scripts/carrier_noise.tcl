source [file join [file dirname [file normalize [info script]]] phase_noise.tcl]

namespace eval carrier {
    namespace export open_loop rejection tracking resistor_transfer thermal ssb vco_term \
        reference_term pump_term resistor_term reference_level folded edge_level jitter_level spectrum
    # assumed crystal reference, dBc/Hz floor and 1/f corner
    variable reference_floor -150.0
    variable reference_corner 10e3
    # stated white jitter of fb for the prescaler's last latch and the
    # counter's flip-flop together. sqrt(2kT/C) over the prescaler output's
    # slew gives about 170 fs for 30 fF a side at 3.1 V/ns, and a CMOS node
    # of the flip-flop about 10 fs.
    variable logic_jitter 200e-15
    # pair output of cml2cmos, whose edge sets clk's
    variable edge_node xconv.net3
    variable edge_window {6e-9 11e-9}
    variable curve {1e4 1e7 10}
}

proc carrier::number {values name} {
    if {![dict exists $values $name]} {
        error "carrier: no $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "carrier: $name is not a number: '$value'"
    }
    return $value
}

# complex numbers as {real imaginary}
proc carrier::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc carrier::squared {a} {
    lassign $a real imaginary
    return [expr {$real * $real + $imaginary * $imaginary}]
}

# open-loop gain G = (Icp / 2 pi) Z (2 pi Kvco / s) / N with the T/2 delay,
# as a complex number at each frequency
proc carrier::open_loop {elements icp kvco frequencies} {
    set gains {}
    foreach point [loop::open_loop [loop::impedance $elements $frequencies] $icp $kvco] {
        lassign $point - magnitude degrees
        set radians [expr {$degrees * $loop::pi / 180.0}]
        lappend gains [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    return $gains
}

# |1 / (1 + G)|^2
proc carrier::rejection {gain} {
    lassign $gain real imaginary
    set denominator [expr {(1.0 + $real) ** 2 + $imaginary ** 2}]
    if {$denominator <= 0} {
        error "carrier: 1 + G is zero"
    }
    return [expr {1.0 / $denominator}]
}

# |G / (1 + G)|^2
proc carrier::tracking {gain} {
    return [expr {[squared $gain] * [rejection $gain]}]
}

# |vtune / e|^2 for a noise voltage e in series with R2 or R3, from the
# filter's state equations with the pump's current held:
#   R2: vtune = Y2 Z e, with Y2 = j w C2 / (1 + j w R2 C2)
#   R3: vtune = -(j w C1 + Y2) Z e
# where Z is the pump's transimpedance to vtune (loop::impedance)
proc carrier::resistor_transfer {elements resistor frequency} {
    if {$resistor ni {r2 r3}} {
        error "carrier: no resistor '$resistor' in the filter"
    }
    lassign [lindex [loop::impedance $elements [list $frequency]] 0] - real imaginary
    set c1 [dict get $elements c1]
    set r2 [dict get $elements r2]
    set c2 [dict get $elements c2]
    set omega [expr {2.0 * $loop::pi * $frequency}]
    set spread [expr {1.0 + ($omega * $r2 * $c2) ** 2}]
    set admittance [list [expr {$omega * $omega * $r2 * $c2 * $c2 / $spread}] [expr {$omega * $c2 / $spread}]]
    if {$resistor eq "r3"} {
        lset admittance 1 [expr {[lindex $admittance 1] + $omega * $c1}]
    }
    return [squared [multiply $admittance [list $real $imaginary]]]
}

# 4kTR in V^2/Hz
proc carrier::thermal {ohm kelvin} {
    if {$ohm <= 0 || $kelvin <= 0} {
        error "carrier: resistance $ohm and temperature $kelvin must be positive"
    }
    return [expr {4.0 * $vco::boltzmann * $kelvin * $ohm}]
}

# single-sideband level in dBc/Hz of a phase noise density in rad^2/Hz
proc carrier::ssb {density} {
    if {![string is double -strict $density] || $density <= 0} {
        error "carrier: phase noise density '$density' is not positive"
    }
    return [expr {10.0 * log10($density / 2.0)}]
}

# the terms in the loop, each in dBc/Hz at the output
proc carrier::vco_term {level gain} {
    return [expr {$level + 10.0 * log10([rejection $gain])}]
}

# a level at the reference's own frequency (reference or divider)
proc carrier::reference_term {level gain} {
    set ratio $loop::ratio
    return [expr {$level + 10.0 * log10($ratio * $ratio * [tracking $gain])}]
}

# a current density into vcp (A^2/Hz)
proc carrier::pump_term {density icp gain} {
    set ratio $loop::ratio
    if {$icp <= 0} {
        error "carrier: pump current $icp must be positive"
    }
    return [ssb [expr {$density * (2.0 * $loop::pi * $ratio / $icp) ** 2 * [tracking $gain]}]]
}

# a voltage density (V^2/Hz) reaching vtune through |H|^2, then through
# 2 pi Kvco / s
proc carrier::resistor_term {density transfer kvco frequency gain} {
    return [ssb [expr {$density * $transfer * ($kvco / $frequency) ** 2 * [rejection $gain]}]]
}

# the reference's own phase noise at an offset
proc carrier::reference_level {offset} {
    variable reference_floor
    variable reference_corner
    return [expr {$reference_floor + 10.0 * log10(1.0 + $reference_corner / $offset)}]
}

# (2 / fref) times the integral of a density table {frequency value ...}
# from fref / 2 to its end, power-law between its points: the part of an
# edge's timing noise that sampling once a reference period folds into
# every offset
proc carrier::folded {table ref_hz} {
    set points [lsort -real -index 0 $table]
    set from [expr {$ref_hz / 2.0}]
    if {[llength $points] < 2 || [lindex $points 0 0] > $from || [lindex $points end 0] <= $from} {
        error "carrier: the timing noise table does not span fref / 2"
    }
    set sum 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first f0 v0
        lassign $second f1 v1
        if {$f0 <= 0 || $f1 <= $f0 || $v0 <= 0 || $v1 <= 0} {
            error "carrier: the timing noise table is not positive and rising in frequency"
        }
        if {$f1 <= $from} continue
        if {$f0 < $from} {
            set v0 [phase_noise::interpolate [list $first $second] $from]
            set f0 $from
        }
        set slope [expr {log($v1 / $v0) / log($f1 / $f0)}]
        if {abs($slope + 1.0) < 1e-9} {
            set sum [expr {$sum + $v0 * $f0 * log($f1 / $f0)}]
        } else {
            set sum [expr {$sum + $v0 * $f0 / ($slope + 1.0) * (pow($f1 / $f0, $slope + 1.0) - 1.0)}]
        }
    }
    return [expr {2.0 * $sum / $ref_hz}]
}

# fb's level in dBc/Hz from the timing noise density (s^2/Hz) at the offset
# and the folded part
proc carrier::edge_level {timing folded ref_hz} {
    return [ssb [expr {(2.0 * $loop::pi * $ref_hz) ** 2 * ($timing + $folded)}]]
}

# fb's level from white edge jitter of sigma seconds rms
proc carrier::jitter_level {sigma ref_hz} {
    return [ssb [expr {2.0 * (2.0 * $loop::pi * $ref_hz * $sigma) ** 2 / $ref_hz}]]
}

# rows of offset and levels in dBc/Hz: the vco alone, then in the loop its
# vco, r2, r3, pump, reference and divider terms and their sum. The inputs
# are the loop's elements, icp, kvco and kelvin, the vco's terms from
# phase_noise::measure, the pump's current density with up and dn on
# (pump_spectrum) and the fraction of the period that both conduct (duty),
# and the divider's timing noise density (timing_spectrum).
proc carrier::spectrum {inputs offsets} {
    variable logic_jitter
    foreach name {elements vco pump_spectrum timing_spectrum} {
        if {![dict exists $inputs $name]} {
            error "carrier: no $name"
        }
    }
    foreach name {icp kvco kelvin duty} {
        set $name [number $inputs $name]
    }
    if {$duty <= 0 || $duty >= 1} {
        error "carrier: both pump sources conduct for a fraction $duty of the period"
    }
    set elements [dict get $inputs elements]
    set ref_hz $loop::ref_hz
    set folded [folded [dict get $inputs timing_spectrum] $ref_hz]
    set rows {}
    foreach offset $offsets gain [open_loop $elements $icp $kvco $offsets] \
            vco [phase_noise::spectrum [dict get $inputs vco] $offsets] {
        set alone [lindex $vco 3]
        set terms [list [vco_term $alone $gain]]
        foreach resistor {r2 r3} {
            lappend terms [resistor_term [thermal [dict get $elements $resistor] $kelvin] \
                [resistor_transfer $elements $resistor $offset] $kvco $offset $gain]
        }
        set current [expr {$duty * [phase_noise::interpolate [dict get $inputs pump_spectrum] $offset]}]
        lappend terms [pump_term $current $icp $gain]
        lappend terms [reference_term [reference_level $offset] $gain]
        set timing [phase_noise::interpolate [dict get $inputs timing_spectrum] $offset]
        set divider [phase_noise::power_sum [list [edge_level $timing $folded $ref_hz] \
            [jitter_level $logic_jitter $ref_hz]]]
        lappend terms [reference_term $divider $gain]
        lappend rows [list $offset $alone {*}$terms [phase_noise::power_sum $terms]]
    }
    return $rows
}

# decks

# the pump with up and dn on at vcp held at vpre: .noise of the current out
# of its vcp pin, whose ammeter leaves the filter's own noise in the holding
# source. No klu here, because klu breaks .noise.
proc carrier::pump_deck {path vpre} {
    set handle [open $path w]
    loop::header $handle "pump current noise with up and dn on"
    puts $handle [string map [list @VPRE@ $vpre] {
ven en_source 0 {vdd}
ren en_source en 1k
vstart start_source 0 {vdd}
rstart start_source start 1k
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

xbias vdd 0 en ivco idiv iconv icp_bias iamp vpre bias
vicp_sense icp_bias icp 0
xcp vdd 0 up upb dn dnb start icp iamp vpre pump vc2 cp
xfilter vcp vc2 vtune 0 loop_filter
vpump_sense pump vcp 0
vforce vcp 0 @VPRE@
hpump_sense pump_sense 0 vpump_sense 1
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
}]
    puts $handle [loop::mirror_loads {ivco idiv iconv}]
    puts $handle {
.control
set sqrnoise
op
let icp_bias_a = i(vicp_sense)
echo "icp_bias_a = $&icp_bias_a"
noise v(pump_sense) vnoise_input dec 10 1e3 1e8
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
.end}
    close $handle
}

# the pfd with the pfd bench's loads: two pairs of coincident ref and fb
# edges, the second measured, as in lock
proc carrier::reset_deck {path} {
    set handle [open $path w]
    loop::header $handle "pfd reset pulse"
    puts $handle {
vstart start_source 0 pwl(0 0 1n 0 1.2n {vdd})
rstart start_source start 1k
vref ref_source 0 pwl(0 0 3n 0 3.2n {vdd} 5n {vdd} 5.2n 0 8n 0 8.2n {vdd})
rref ref_source ref 50
vfb fb_source 0 pwl(0 0 3n 0 3.2n {vdd} 5n {vdd} 5.2n 0 8n 0 8.2n {vdd})
rfb fb_source fb 50
xpfd vdd 0 ref fb start up upb dn dnb pfd
xload_up up 0 cparasitic c=10f
xload_upb upb 0 cparasitic c=10f
xload_dn dn 0 cparasitic c=10f
xload_dnb dnb 0 cparasitic c=10f

.save v(up) v(dn) v(vdd)
.control
tran 5p 10n
let half = v(vdd)[0] / 2
meas tran up_s trig v(up) val=$&half td=7n rise=1 targ v(up) val=$&half td=7n fall=1
meas tran dn_s trig v(dn) val=$&half td=7n rise=1 targ v(dn) val=$&half td=7n fall=1
.endc
.end}
    close $handle
}

# the prescaler and cml2cmos from the tank's swing: a sine of the picked
# band's frequency and amplitude either side of vdd, where the coil's centre
# tap holds the tank. Prints the pair output's rising slew and the prescaler
# output's common mode.
proc carrier::edge_deck {path frequency amplitude} {
    variable edge_node
    variable edge_window
    lassign $edge_window from to
    set handle [open $path w]
    loop::header $handle "divider edge from the tank's swing"
    puts $handle [string map [list @F@ [format %.6g $frequency] @A@ [format %.4g [expr {$amplitude / 2.0}]]] {
ven en_source 0 {vdd}
ren en_source en 1k
vstart start_source 0 pwl(0 0 2n 0 2.2n {vdd})
rstart start_source start 1k
vtank_p tank_p 0 dc {vdd} sin({vdd} @A@ @F@ 0 0 0)
vtank_n tank_n 0 dc {vdd} sin({vdd} @A@ @F@ 0 0 180)

xbias vdd 0 en ivco idiv iconv icp iamp vpre bias
xprescaler vdd 0 tank_p tank_n start idiv div_p div_n prescaler
xconv vdd 0 div_p div_n iconv clk cml2cmos
}]
    puts $handle [loop::mirror_loads {ivco icp iamp}]
    puts $handle [string map [list @NODE@ $edge_node @FROM@ $from @TO@ $to] {
.save v(div_p) v(div_n) v(@NODE@)
.control
tran 10p @TO@ 0 10p
let mode = (v(div_p) + v(div_n)) / 2
meas tran common_v avg mode from=@FROM@ to=@TO@
meas tran edge_high_v max v(@NODE@) from=@FROM@ to=@TO@
meas tran edge_low_v min v(@NODE@) from=@FROM@ to=@TO@
let middle = (edge_high_v + edge_low_v) / 2
let slope = deriv(v(@NODE@))
meas tran edge_slew find slope when v(@NODE@)=$&middle td=@FROM@ rise=1
.endc
.end}]
    close $handle
}

# .noise of the pair output with both inputs at the prescaler's common mode,
# where the edge crosses
proc carrier::edge_noise_deck {path common} {
    variable edge_node
    set handle [open $path w]
    loop::header $handle "cml2cmos noise at its switching point"
    puts $handle [string map [list @COMMON@ [format %.5g $common]] {
ven en_source 0 {vdd}
ren en_source en 1k
vdiv_p div_p 0 @COMMON@
vdiv_n div_n 0 @COMMON@
xbias vdd 0 en ivco idiv iconv_bias icp iamp vpre bias
viconv_sense iconv_bias iconv 0
xconv vdd 0 div_p div_n iconv clk cml2cmos
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k
}]
    puts $handle [loop::mirror_loads {ivco idiv icp iamp}]
    puts $handle [string map [list @NODE@ $edge_node] {
.control
set sqrnoise
op
let iconv_a = i(viconv_sense)
echo "iconv_a = $&iconv_a"
noise v(@NODE@) vnoise_input dec 10 1e3 1e11
setplot noise1
wrdata edge_noise.txt onoise_spectrum
.endc
.end}]
    close $handle
}

# {frequency density} rows of a wrdata file
proc carrier::density_table {path} {
    set table {}
    foreach row [wave::read_table $path {density}] {
        lassign $row frequency density
        if {$density <= 0} {
            error "carrier: $path: density $density at $frequency Hz"
        }
        lappend table [list $frequency $density]
    }
    return $table
}

# pump noise, reset pulse and the divider's edge from their runs in folder
proc carrier::pump_and_reset {folder} {
    set values [loop::figures [file join $folder pump_noise.log] {icp_bias_a}]
    if {abs([dict get $values icp_bias_a]) < 1e-6} {
        error "carrier: the bias gives the pump [dict get $values icp_bias_a] A, so it has not started"
    }
    set widths [loop::figures [file join $folder pfd_reset.log] {up_s dn_s}]
    set reset [expr {([dict get $widths up_s] + [dict get $widths dn_s]) / 2.0}]
    if {$reset <= 0 || $reset * $loop::ref_hz >= 1} {
        error "carrier: reset pulse of $reset s"
    }
    return [dict create pump_spectrum [density_table [file join $folder pump_noise.txt]] \
        reset $reset duty [expr {$reset * $loop::ref_hz}]]
}

proc carrier::edge {folder} {
    set values [loop::figures [file join $folder divider_edge.log] \
        {common_v edge_high_v edge_low_v edge_slew}]
    set swing [expr {[dict get $values edge_high_v] - [dict get $values edge_low_v]}]
    if {$swing < 0.3} {
        error "carrier: cml2cmos swings $swing V, so the prescaler is not dividing"
    }
    if {[dict get $values edge_slew] <= 0} {
        error "carrier: the edge's slew is [dict get $values edge_slew] V/s"
    }
    return [dict create common [dict get $values common_v] swing $swing slew [dict get $values edge_slew]]
}

# timing noise density of the edge: the pair output's voltage noise over
# its slew squared
proc carrier::timing {folder slew} {
    set values [loop::figures [file join $folder divider_noise.log] {iconv_a}]
    if {abs([dict get $values iconv_a]) < 1e-6} {
        error "carrier: the bias gives cml2cmos [dict get $values iconv_a] A, so it has not started"
    }
    set table {}
    foreach row [density_table [file join $folder edge_noise.txt]] {
        lassign $row frequency density
        lappend table [list $frequency [expr {$density / ($slew * $slew)}]]
    }
    return $table
}
