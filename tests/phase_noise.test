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

cleanupTests
