package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts loop.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set pi 3.14159265358979323846

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a run folder of the noise decks from the case files carrier_NAME
proc noise_run {name {replacements {}}} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set files {
        pump_noise.log carrier_pump_noise.log
        pump_noise.txt carrier_pump_noise.txt
        pfd_reset.log carrier_pfd_reset.log
        divider_edge.log carrier_divider_edge.log
        divider_noise.log carrier_divider_noise.log
        edge_noise.txt carrier_edge_noise.txt
    }
    foreach {file source} [dict merge $files $replacements] {
        file copy [file join $::cases $source] [file join $folder $file]
    }
    return $folder
}

# inputs of carrier::spectrum with flat densities
proc flat_inputs {} {
    set vco [dict create noise_factor 3 kelvin 300 power 0.38e-3 carrier 916e6 q 8 \
        k_i -1e8 tail_spectrum {{1e3 1e-22} {1e8 1e-22}}]
    return [dict create elements [dict create c1 2e-12 r2 4.5e3 c2 98e-12 r3 1.4e3 c3 3.3e-12] \
        icp 0.5e-3 kvco 160e6 kelvin 300 vco $vco duty 0.007 \
        pump_spectrum {{1e3 2.5e-21} {1e8 2.5e-21}} timing_spectrum {{1e3 1e-33} {1e11 1e-33}}]
}

# transfer of each noise

test carrier-1 {a large loop gain takes |G|^2 off the vco and gives the reference N^2} -body {
    set gain {1e4 0}
    list [near [carrier::vco_term -100 $gain] -180.0009 0.001] \
        [near [carrier::reference_term -150 $gain] -119.8979 0.001]
} -result {1 1}

test carrier-2 {unity gain at 45 degrees of margin peaks both transfers by 1 / (2 - sqrt 2)} -body {
    set radians [expr {-135.0 * $pi / 180.0}]
    set gain [list [expr {cos($radians)}] [expr {sin($radians)}]]
    list [near [carrier::rejection $gain] 1.707107 1e-6] [near [carrier::tracking $gain] 1.707107 1e-6]
} -result {1 1}

test carrier-3 {pump current noise: (2 pi N / Icp)^2 in band, then half of it} -body {
    set icp [expr {2.0 * $pi * 32 / 1e5}]
    near [carrier::pump_term 1e-22 $icp {1e6 0}] -123.0103 0.001
} -result 1

test carrier-4 {4kTR through vtune: (Kvco / f)^2, then half of it} -body {
    set density [carrier::thermal 1e3 300]
    list [near [expr {$density / 1.6567788e-17}] 1.0 1e-6] \
        [near [carrier::resistor_term $density 1.0 1e8 1e6 {0 0}] -130.8177 0.001]
} -result {1 1}

test carrier-5 {the open loop matches the single-zero filter's closed form with its delay} -body {
    set elements [dict create c1 0 r2 4.5e3 c2 100e-12 r3 0 c3 0]
    lassign [lindex [carrier::open_loop $elements 0.5e-3 150e6 {1e6}] 0] real imaginary
    set omega [expr {2.0 * $pi * 1e6}]
    # G = Icp Kvco (R - j / (w C)) exp(-j w T / 2) / (N j w)
    set scale [expr {0.5e-3 * 150e6 / (32 * $omega)}]
    set zr 4.5e3
    set zi [expr {-1.0 / ($omega * 100e-12)}]
    set angle [expr {-$omega * 0.5 / 28.625e6}]
    set dr [expr {$zr * cos($angle) - $zi * sin($angle)}]
    set di [expr {$zr * sin($angle) + $zi * cos($angle)}]
    list [near $real [expr {$scale * $di}] 1e-9] [near $imaginary [expr {-$scale * $dr}] 1e-9]
} -result {1 1}

# the filter's resistors

test carrier-6 {R3 into C3 from a stiff vcp is one pole} -body {
    set elements [dict create c1 1.0 r2 1e3 c2 0 r3 1e3 c3 1e-9]
    set corner [expr {1.0 / (2.0 * $pi * 1e-6)}]
    list [near [carrier::resistor_transfer $elements r3 $corner] 0.5 1e-6] \
        [near [carrier::resistor_transfer $elements r3 1.0] 1.0 1e-6]
} -result {1 1}

test carrier-7 {R3 between C1 and C3 divides by C1 / (C1 + C3) at low frequency} -body {
    set elements [dict create c1 1e-9 r2 1e3 c2 0 r3 1e3 c3 1e-9]
    near [carrier::resistor_transfer $elements r3 1.0] 0.25 1e-6
} -result 1

test carrier-8 {R2 in series with C2 against C1: C2 / (C1 + C2), then a pole at R2 C1 C2 / (C1 + C2)} -body {
    set elements [dict create c1 1e-9 r2 1e3 c2 1e-9 r3 0 c3 0]
    set corner [expr {2e6 / (2.0 * $pi)}]
    list [near [carrier::resistor_transfer $elements r2 1.0] 0.25 1e-6] \
        [near [carrier::resistor_transfer $elements r2 $corner] 0.125 1e-6]
} -result {1 1}

test carrier-9 {a resistor the filter lacks fails} -body {
    carrier::resistor_transfer [dict create c1 1e-9 r2 1e3 c2 1e-9 r3 1e3 c3 1e-9] r4 1e6
} -returnCodes error -match glob -result {*no resistor 'r4'*}

# reference and divider

test carrier-10 {the reference rises 3 dB at its corner and sits on its floor far out} -body {
    list [near [expr {[carrier::reference_level $carrier::reference_corner] - $carrier::reference_floor}] 3.0103 0.001] \
        [near [carrier::reference_level 1e9] $carrier::reference_floor 0.001]
} -result {1 1}

test carrier-11 {folding a flat and a 1/f timing density from fref / 2} -body {
    list [near [expr {[carrier::folded {{1e3 1e-30} {1e11 1e-30}} 28.625e6] / 6.985900e-27}] 1.0 1e-6] \
        [near [expr {[carrier::folded {{1e6 1e-24} {1e10 1e-28}} 28.625e6] / 4.575865e-25}] 1.0 1e-6]
} -result {1 1}

test carrier-12 {white jitter of 100 fs at fb, and the same through its folded density} -body {
    set sigma 100e-15
    list [near [carrier::jitter_level $sigma 28.625e6] -169.4689 0.001] \
        [near [carrier::edge_level 0.0 [expr {2.0 * $sigma * $sigma / 28.625e6}] 28.625e6] -169.4689 0.001]
} -result {1 1}

test carrier-13 {a timing table that stops below fref / 2 fails} -body {
    carrier::folded {{1e3 1e-30} {1e7 1e-30}} 28.625e6
} -returnCodes error -match glob -result {*does not span*}

test carrier-14 {a zero density has no level} -body {
    carrier::ssb 0.0
} -returnCodes error -match glob -result {*not positive*}

# the sum

test carrier-15 {each term of the sum at 1 MHz from its own procedure} -body {
    set inputs [flat_inputs]
    lassign [lindex [carrier::spectrum $inputs {1e6}] 0] offset alone vco r2 r3 pump reference divider total
    set elements [dict get $inputs elements]
    set gain [lindex [carrier::open_loop $elements 0.5e-3 160e6 {1e6}] 0]
    set own [lindex [phase_noise::spectrum [dict get $inputs vco] {1e6}] 0 3]
    set r2_hand [carrier::resistor_term [carrier::thermal 4.5e3 300] \
        [carrier::resistor_transfer $elements r2 1e6] 160e6 1e6 $gain]
    set pump_hand [carrier::pump_term [expr {0.007 * 2.5e-21}] 0.5e-3 $gain]
    list [near $alone $own 1e-9] [near $vco [carrier::vco_term $own $gain] 1e-9] [near $r2 $r2_hand 1e-9] \
        [near $pump $pump_hand 1e-9] [near $reference [carrier::reference_term [carrier::reference_level 1e6] $gain] 1e-9] \
        [near $total [phase_noise::power_sum [list $vco $r2 $r3 $pump $reference $divider]] 1e-9]
} -result {1 1 1 1 1 1}

test carrier-16 {in band the reference and divider follow N^2 and the vco is held down} -body {
    lassign [lindex [carrier::spectrum [flat_inputs] {1e4}] 0] - alone vco - - - reference
    list [expr {$alone - $vco > 40}] [near $reference [expr {[carrier::reference_level 1e4] + 30.103}] 0.05]
} -result {1 1}

test carrier-17 {inputs missing or garbled fail} -body {
    set inputs [flat_inputs]
    list [catch {carrier::spectrum [dict remove $inputs pump_spectrum] {1e6}} one] $one \
        [catch {carrier::spectrum [dict replace $inputs icp 0.5mA] {1e6}} two] $two \
        [catch {carrier::spectrum [dict replace $inputs duty 0] {1e6}} three] $three \
        [catch {carrier::spectrum $inputs {1e9}} four] $four
} -result {1 {carrier: no pump_spectrum} 1 {carrier: icp is not a number: '0.5mA'} 1 {carrier: both pump sources conduct for a fraction 0 of the period} 1 {phase_noise: 1e9 Hz lies outside the noise table}}

# the runs

test carrier-18 {pump noise, reset pulse and duty from their runs} -body {
    set measured [carrier::pump_and_reset [noise_run carrier_run]]
    list [format %.1f [expr {[dict get $measured reset] * 1e12}]] [format %.5f [dict get $measured duty]] \
        [format %.2f [expr {sqrt([phase_noise::interpolate [dict get $measured pump_spectrum] 1e6]) * 1e12}]]
} -result {241.9 0.00692 51.32}

test carrier-19 {the edge and its timing density} -body {
    set folder [noise_run carrier_run]
    set edge [carrier::edge $folder]
    set timing [carrier::timing $folder [dict get $edge slew]]
    list [format %.4f [dict get $edge common]] [format %.3f [expr {[dict get $edge slew] / 1e9}]] \
        [format %.3g [expr {[phase_noise::interpolate $timing 1e6] * pow([dict get $edge slew], 2)}]]
} -result {1.0487 2.797 2.22e-14}

test carrier-20 {a bias that did not start fails} -body {
    carrier::pump_and_reset [noise_run carrier_cold {pump_noise.log carrier_pump_noise_cold.log}]
} -returnCodes error -match glob -result {*has not started*}

test carrier-21 {a failed reset measure fails} -body {
    carrier::pump_and_reset [noise_run carrier_failed {pfd_reset.log carrier_pfd_reset_failed.log}]
} -returnCodes error -match glob -result {*0 values of dn_s*}

test carrier-22 {a prescaler that does not divide fails} -body {
    carrier::edge [noise_run carrier_still {divider_edge.log carrier_divider_edge_still.log}]
} -returnCodes error -match glob -result {*not dividing*}

test carrier-23 {a garbled noise table fails} -body {
    carrier::pump_and_reset [noise_run carrier_garbled {pump_noise.txt carrier_pump_noise_garbled.txt}]
} -returnCodes error -match glob -result {*not a number*}

foreach folder {carrier_run carrier_cold carrier_failed carrier_still carrier_garbled} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
