package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts phase_noise.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# impedance of a parallel rlc, as magnitude and phase in radians
proc parallel_rlc {resistance inductance capacitance from to count} {
    set freqs {}
    set mags {}
    set phases {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$from + $i * ($to - $from) / ($count - 1.0)}]
        set w [expr {2 * acos(-1) * $f}]
        set susceptance [expr {$w * $capacitance - 1.0 / ($w * $inductance)}]
        set conductance [expr {1.0 / $resistance}]
        set denominator [expr {$conductance * $conductance + $susceptance * $susceptance}]
        lappend freqs $f
        lappend mags [expr {1.0 / sqrt($denominator)}]
        lappend phases [expr {-atan2($susceptance, $conductance)}]
    }
    return [list $freqs $mags $phases]
}

test phase_noise-1 {leeson at the budget's point} -body {
    near [phase_noise::leeson 3 300 0.38e-3 916e6 8 1e6] -126.687 0.01
} -result 1

test phase_noise-2 {twice the q is 6 dB lower} -body {
    set one [phase_noise::leeson 3 300 0.38e-3 916e6 8 1e6]
    set two [phase_noise::leeson 3 300 0.38e-3 916e6 16 1e6]
    near [expr {$one - $two}] 6.0 0.05
} -result 1

test phase_noise-3 {a noise factor below 1 fails} -body {
    phase_noise::leeson 0.5 300 0.38e-3 916e6 8 1e6
} -returnCodes error -match glob -result {*at least 1*}

test phase_noise-4 {resonance, rp and q of a parallel rlc} -body {
    set capacitance [expr {1.0 / (pow(2 * acos(-1) * 916e6, 2) * 10e-9)}]
    lassign [parallel_rlc 500 10e-9 $capacitance 550e6 1280e6 801] freqs mags phases
    set tank [phase_noise::resonance $freqs $mags $phases]
    set q [expr {500 * 2 * acos(-1) * 916e6 * $capacitance}]
    list [near [dict get $tank frequency] 916e6 0.2e6] [near [dict get $tank rp] 500 1] \
        [near [dict get $tank q] $q [expr {0.01 * $q}]]
} -result {1 1 1}

test phase_noise-5 {a phase that never falls through zero fails} -body {
    phase_noise::resonance {1 2 3 4 5} {1 2 3 2 1} {0.5 0.4 0.3 0.2 0.1}
} -returnCodes error -match glob -result {*never falls*}

test phase_noise-6 {a peak at the end of the sweep fails} -body {
    phase_noise::resonance {1 2 3 4 5} {1 2 3 4 5} {0.5 0.4 0.3 0.2 -0.1}
} -returnCodes error -match glob -result {*end of the sweep*}

test phase_noise-7 {printed values by name, device totals kept apart from their parts} -body {
    set printed [phase_noise::read_printed [file join $cases phase_noise_printed.txt]]
    list [dict get $printed onoise_n.xvco.xm1.nsg13_lv_nmos] [dict get $printed onoise_spectrum]
} -result {6.0000000000e-18 2.0000000000e-17}

test phase_noise-8 {noise factor from device noise referred to the tank} -body {
    set printed [phase_noise::read_printed [file join $cases phase_noise_printed.txt]]
    set devices {onoise_n.xvco.xm1.nsg13_lv_nmos onoise_n.xvco.xm2.nsg13_lv_nmos onoise_n.xvco.xmtail.nsg13_lv_nmos}
    near [phase_noise::noise_factor $printed $devices 500 300] 2.508949 1e-5
} -result 1

test phase_noise-9 {a device missing from the noise run fails} -body {
    set printed [phase_noise::read_printed [file join $cases phase_noise_printed.txt]]
    set devices {onoise_n.xvco.xm1.nsg13_lv_nmos onoise_n.xvco.xm2.nsg13_lv_nmos onoise_n.xvco.xmtail.nsg13_lv_nmos onoise_n.xvco.xmdiode.nsg13_lv_nmos}
    phase_noise::noise_factor $printed $devices 500 300
} -returnCodes error -match glob -result {*no onoise_n.xvco.xmdiode*}

test phase_noise-10 {garbled noise log fails} -body {
    phase_noise::read_printed [file join $cases phase_noise_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test phase_noise-11 {missing noise log fails} -body {
    phase_noise::read_printed [file join $cases phase_noise_missing.txt]
} -returnCodes error -match glob -result {*no such file*}

test phase_noise-devices-1 {schematic names of the pair, tail, diode and filter} -body {
    phase_noise::devices [join {
        ".subckt other a b"
        "XM1 a b tail vss sg13_lv_nmos w=1u l=1u ng=1 m=1"
        ".ends"
        ".subckt vco_core vdd vss tank_p tank_n vtune band1 band0 ivco"
        "XM1 tank_p tank_n tail vss sg13_lv_nmos w=40u l=0.13u ng=20 m=1"
        "XM2 tank_n tank_p tail vss sg13_lv_nmos w=40u l=0.13u ng=20 m=1"
        "XMtail tail tailg vss vss sg13_lv_nmos w=80u l=0.5u ng=40 m=1"
        "XMdiode ivco ivco vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1"
        "XRfilt ivco tailg vss rppd w=0.5e-6 l=20e-6 m=1 b=0"
        "XMsw0_p b0_p band0 vss vss sg13_lv_nmos w=48u l=0.13u ng=8 m=1"
        "XMvar_p vtune tank_p vtune vtune sg13_lv_pmos w=680u l=0.5u ng=68 m=1"
        ".ends"} \n]
} -result {onoise_n.xvco.xm1.nsg13_lv_nmos onoise_n.xvco.xm2.nsg13_lv_nmos onoise_n.xvco.xmtail.nsg13_lv_nmos onoise_n.xvco.xmdiode.nsg13_lv_nmos onoise_n.xvco.xrfilt.nr1}

test phase_noise-devices-2 {extracted fingers in either orientation, and a shorted dummy left out} -body {
    phase_noise::devices [join {
        ".subckt vco_core vdd vss tank_p tank_n vtune band1 band0 ivco"
        "X1 tank_p tank_n tail vss sg13_lv_nmos ad=0.38p w=2u l=0.13u"
        "X2 tail tank_p tank_n vss sg13_lv_nmos ad=0.38p w=2u l=0.13u"
        "X3 tail tail tail vss sg13_lv_nmos w=2u l=0.13u"
        "X4 vss tailg tail vss sg13_lv_nmos w=2u l=0.5u"
        "X5 ivco ivco vss vss sg13_lv_nmos w=2u l=0.5u"
        "X6 tailg ivco vss rppd l=20u"
        "Cw0 tank_p vss 1e-15"
        ".ends"} \n]
} -result {onoise_n.xvco.x1.nsg13_lv_nmos onoise_n.xvco.x2.nsg13_lv_nmos onoise_n.xvco.x4.nsg13_lv_nmos onoise_n.xvco.x5.nsg13_lv_nmos onoise_n.xvco.x6.nr1}

test phase_noise-devices-3 {a core without its tail fails} -body {
    phase_noise::devices [join {
        ".subckt vco_core vdd vss tank_p tank_n vtune band1 band0 ivco"
        "X1 tank_p tank_n tail vss sg13_lv_nmos w=2u l=0.13u"
        "X5 ivco ivco vss vss sg13_lv_nmos w=2u l=0.5u"
        "X6 tailg ivco vss rppd l=20u"
        ".ends"} \n]
} -returnCodes error -match glob -result {*no tail device*}

test phase_noise-devices-4 {a netlist without vco_core fails} -body {
    phase_noise::devices ".subckt bias a b\n.ends"
} -returnCodes error -match glob -result {*no complete .subckt vco_core*}

test phase_noise-devices-5 {inner nets named by number, as the merged extraction gives them} -body {
    phase_noise::devices [join {
        ".subckt vco_core vdd vss tank_p tank_n vtune band1 band0 ivco"
        "XM1 a_n2172_6820_ tank_n tank_p vss sg13_lv_nmos w=4e-05 l=0.13u ng=20"
        "XM2 a_n2172_6820_ tank_p tank_n vss sg13_lv_nmos w=4e-05 l=0.13u ng=20"
        "XM5 a_n2172_6820_ a_n2690_4720_ vss vss sg13_lv_nmos w=8e-05 l=0.5u ng=40"
        "XM6 a_6168_10968_ band0 vss vss sg13_lv_nmos w=4.8e-05 l=0.13u ng=8"
        "XM11 a_n2172_6820_ a_n2172_6820_ a_n2172_6820_ vss sg13_lv_nmos w=4e-06 l=0.13u ng=2"
        "XM14 ivco ivco vss vss sg13_lv_nmos w=2e-06 l=0.5u ng=1"
        "X100 a_n2690_4720_ ivco vss rppd l=20u w=0.5u"
        ".ends"} \n]
} -result {onoise_n.xvco.xm1.nsg13_lv_nmos onoise_n.xvco.xm2.nsg13_lv_nmos onoise_n.xvco.xm5.nsg13_lv_nmos onoise_n.xvco.xm14.nsg13_lv_nmos onoise_n.xvco.x100.nr1}

test phase_noise-devices-6 {an rhigh filter in series segments, and the tail found by its channel ends} -body {
    phase_noise::devices [join {
        ".subckt vco_core vdd vss tank_p tank_n vtune band1 band0 ivco start"
        "XM1 tank_p tank_n tail vss sg13_lv_nmos w=40u l=0.13u ng=20 m=1"
        "XM2 tank_n tank_p tail vss sg13_lv_nmos w=40u l=0.13u ng=20 m=1"
        "XMtail tail tailg vss vss sg13_lv_nmos w=160u l=1u ng=40 m=1"
        "XRfilt1 ivco mid vss rhigh w=0.5u l=450u m=1 b=0"
        "XRfilt2 mid tailg vss rhigh w=0.5u l=450u m=1 b=0"
        "XMbypass_n ivco startb tailg vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1"
        "XMdiode ivco ivco vss vss sg13_lv_nmos w=16u l=1u ng=4 m=1"
        "XMsw0_p b0_p band0 vss vss sg13_lv_nmos w=48u l=0.13u ng=8 m=1"
        ".ends"} \n]
} -result {onoise_n.xvco.xm1.nsg13_lv_nmos onoise_n.xvco.xm2.nsg13_lv_nmos onoise_n.xvco.xmtail.nsg13_lv_nmos onoise_n.xvco.xmdiode.nsg13_lv_nmos onoise_n.xvco.xrfilt1.nr1 onoise_n.xvco.xrfilt2.nr1}

test phase_noise-tail-1 {tail term at the landed design's tt figures} -body {
    near [phase_noise::tail_term -4.7e9 [expr {0.98e-9 ** 2}] 1e6] -109.74 0.01
} -result 1

test phase_noise-tail-2 {the term is half of K_I^2 S_I / fm^2, and falls 20 dB a decade} -body {
    set one [phase_noise::tail_term 5e9 1e-21 1e6]
    set full [expr {10.0 * log10(25e18 * 1e-21 / 1e12)}]
    set decade [phase_noise::tail_term 5e9 1e-21 1e7]
    list [near [expr {$full - $one}] 3.0103 0.001] [near [expr {$one - $decade}] 20.0 0.001]
} -result {1 1}

test phase_noise-tail-3 {a sensitivity of either sign gives the same term} -body {
    expr {[phase_noise::tail_term -5e9 1e-21 1e6] == [phase_noise::tail_term 5e9 1e-21 1e6]}
} -result 1

test phase_noise-tail-4 {no tail noise fails} -body {
    phase_noise::tail_term 5e9 0 1e6
} -returnCodes error -match glob -result {*must be positive*}

test phase_noise-sensitivity-1 {frequency falling with current gives a negative df/dI} -body {
    set low [dict create current 1.95e-3 frequency 904.2e6]
    set high [dict create current 2.15e-3 frequency 903.2e6]
    near [phase_noise::sensitivity $low $high] -5e9 1e3
} -result 1

test phase_noise-sensitivity-2 {rising frequency keeps its sign} -body {
    set low [dict create current 1.0e-3 frequency 900.0e6]
    set high [dict create current 1.1e-3 frequency 900.2e6]
    near [phase_noise::sensitivity $low $high] 2e9 1e3
} -result 1

test phase_noise-sensitivity-3 {the runs given in the wrong order fail} -body {
    set low [dict create current 1.95e-3 frequency 904.2e6]
    set high [dict create current 2.15e-3 frequency 903.2e6]
    phase_noise::sensitivity $high $low
} -returnCodes error -match glob -result {*moved from*}

test phase_noise-sensitivity-4 {a tail that hardly moved fails} -body {
    phase_noise::sensitivity [dict create current 2.0e-3 frequency 904e6] \
        [dict create current 2.01e-3 frequency 903.9e6]
} -returnCodes error -match glob -result {*moved from*}

test phase_noise-sensitivity-5 {a run without its frequency fails} -body {
    phase_noise::sensitivity [dict create current 2.0e-3] [dict create current 2.2e-3 frequency 903.9e6]
} -returnCodes error -match glob -result {*no frequency*}

test phase_noise-sum-1 {power sums} -body {
    list [near [phase_noise::power_sum {-130 -130}] -126.9897 0.001] \
        [near [phase_noise::power_sum {-127.8 -109.74}] -109.6726 0.001] \
        [near [phase_noise::power_sum {-109.74 -127.8}] -109.6726 0.001]
} -result {1 1 1}

test phase_noise-sum-2 {an empty sum fails} -body {
    phase_noise::power_sum {}
} -returnCodes error -match glob -result {*nothing to sum*}

test phase_noise-interpolate-1 {a 1/f density read between its points} -body {
    set table {{1e3 1e-18} {1e4 1e-19} {1e5 1e-20}}
    list [near [expr {[phase_noise::interpolate $table 3e3] / (1e-18 / 3.0)}] 1.0 1e-9] \
        [near [expr {[phase_noise::interpolate [lreverse $table] 1e5] / 1e-20}] 1.0 1e-9]
} -result {1 1}

test phase_noise-interpolate-2 {a frequency outside the table fails} -body {
    phase_noise::interpolate {{1e3 1e-18} {1e4 1e-19}} 2e4
} -returnCodes error -match glob -result {*outside the noise table*}

test phase_noise-spectrum-1 {leeson and the tail term summed at each offset} -body {
    set terms [dict create noise_factor 3 kelvin 300 power 0.38e-3 carrier 916e6 q 8 \
        k_i -4.7e9 tail_spectrum [list [list 1e5 [expr {0.98e-9 ** 2}]] [list 1e7 [expr {0.98e-9 ** 2}]]]]
    lassign [lindex [phase_noise::spectrum $terms {1e6}] 0] offset leeson tail total
    list $offset [near $leeson -126.687 0.01] [near $tail -109.74 0.01] [near $total -109.66 0.01]
} -result {1e6 1 1 1}

test phase_noise-probe-1 {the centre tap and ivco probed, start held} -setup {
    set env(SIGNOFF_TEMP) 27
} -body {
    set text [phase_noise::probed_circuit 2 1]
    list [regexp {vtail_sense vdd centre 0} $text] [regexp {xcoil tank_p tank_n centre coil} $text] \
        [regexp {vivco_sense ivco ivco_core 0} $text] [regexp {vstart start_source 0 \{vdd\}\n} $text]
} -result {1 1 1 1}

cleanupTests
