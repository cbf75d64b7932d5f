package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts loop.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set pi 3.14159265358979323846

# a series R and C alone: Z = R + 1 / (j w C)
proc zero_table {ohm farad} {
    loop::impedance [dict create c1 0 r2 $ohm c2 $farad r3 0 c3 0] [loop::frequencies 1e4 1e8 50]
}

# closed form for that filter, where |L| = a sqrt(1 + (w tau)^2) / w^2 with
# a = Icp Kvco / (N C), and the margin is atan(w tau) less w T / 2
proc zero_answer {icp kvco ratio ohm farad ref_hz} {
    set a [expr {$icp * $kvco / ($ratio * $farad)}]
    set tau [expr {$ohm * $farad}]
    set omega [expr {sqrt(pow($a * $tau, 2) / 2.0 + sqrt(pow($a * $tau, 4) / 4.0 + $a * $a))}]
    set margin [expr {(atan($omega * $tau) - $omega * 0.5 / $ref_hz) * 180.0 / $::pi}]
    return [list [expr {$omega / (2.0 * $::pi)}] $margin]
}

set zero [zero_table 4.5e3 100e-12]

test loop-1 {closed form of the single-zero case: 1.714 MHz, 67.56 degrees} -body {
    lassign [zero_answer 0.5e-3 150e6 32 4.5e3 100e-12 28.625e6] fc margin
    format "%.4f %.2f" [expr {$fc / 1e6}] $margin
} -result {1.7140 67.56}

test loop-2 {margin and crossover of the single-zero filter} -body {
    lassign [loop::margin $zero 0.5e-3 150e6] fc margin
    lassign [zero_answer 0.5e-3 150e6 32 4.5e3 100e-12 28.625e6] fc_hand margin_hand
    list [expr {abs($fc / $fc_hand - 1) < 2e-3}] [expr {abs($margin - $margin_hand) < 0.1}]
} -result {1 1}

test loop-3 {twice the pump current moves the crossover and the margin} -body {
    lassign [loop::margin $zero 1.0e-3 150e6] fc margin
    lassign [zero_answer 1.0e-3 150e6 32 4.5e3 100e-12 28.625e6] fc_hand margin_hand
    list [format %.2f [expr {$fc / 1e6}]] [expr {abs($fc / $fc_hand - 1) < 2e-3}] \
        [expr {abs($margin - $margin_hand) < 0.1}]
} -result {3.38 1 1}

test loop-4 {the sampling delay is half a reference period and lowers the margin} -body {
    set table $zero
    lassign [loop::margin $table 0.5e-3 150e6 32 28.625e6] fc delayed
    lassign [loop::margin $table 0.5e-3 150e6 32 1e15] - undelayed
    format %.2f [expr {$undelayed - $delayed}]
} -result 10.78

test loop-5 {open-loop phase is unwrapped past -180 degrees} -body {
    # Z = 1 / (j w C (1 + j w tau)^2), so the loop phase is -180 - 2 atan(w tau)
    set table {}
    foreach frequency {1e4 1e5 1e6 1e7 1e8} {
        set omega [expr {2.0 * $pi * $frequency}]
        set x [expr {$omega * 1e-7}]
        set c 1e-10
        set denominator_real [expr {-2.0 * $x * $omega * $c}]
        set denominator_imaginary [expr {$omega * $c * (1.0 - $x * $x)}]
        set norm [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
        lappend table [list $frequency [expr {$denominator_real / $norm}] [expr {-$denominator_imaginary / $norm}]]
    }
    set phases {}
    foreach point [loop::open_loop $table 0.5e-3 150e6 32 1e15] {
        lappend phases [expr {round([lindex $point 2])}]
    }
    set phases
} -result {-181 -187 -244 -342 -358}

test loop-6 {a gain that never reaches 1 fails} -body {
    loop::margin $zero 1e-9 150e6
} -returnCodes error -match glob -result {*does not cross 1*}

test loop-7 {the whole filter: C1, C2 and C3 in parallel far below the zero} -body {
    set elements [dict create c1 2e-12 r2 4.5e3 c2 98e-12 r3 1.4e3 c3 3e-12]
    lassign [lindex [loop::impedance $elements {1e3}] 0] - real imaginary
    format %.4f [expr {-1.0 / (2.0 * $pi * 1e3 * $imaginary) * 1e12}]
} -result 103.0000

test loop-8 {R3 and C3 divide vcp down to vtune far above every corner} -body {
    set elements [dict create c1 2e-12 r2 4.5e3 c2 98e-12 r3 1.4e3 c3 3e-12]
    set low [lindex [loop::impedance $elements {1e9}] 0]
    set high [lindex [loop::impedance [dict replace $elements r3 14e3] {1e9}] 0]
    # |vtune / vcp| is near 1 / w R3 C3 there, so ten times R3 is near a tenth
    set ratio [expr {hypot([lindex $low 1], [lindex $low 2]) / hypot([lindex $high 1], [lindex $high 2])}]
    expr {$ratio > 9.8 && $ratio < 10.2}
} -result 1

test loop-9 {a missing or negative element fails} -body {
    list [catch {loop::impedance [dict create c1 2e-12 r2 4.5e3 c2 98e-12 r3 1.4e3] {1e6}}] \
        [catch {loop::impedance [dict create c1 2e-12 r2 -4.5e3 c2 98e-12 r3 1.4e3 c3 3e-12] {1e6}}]
} -result {1 1}

test loop-10 {vco gain across vpre} -body {
    format %.1f [expr {[loop::kvco {0.55 900e6} {0.65 915e6}] / 1e6}]
} -result 150.0

test loop-11 {points given high first fail} -body {
    loop::kvco {0.65 915e6} {0.55 900e6}
} -returnCodes error -match glob -result {*not in order*}

test loop-12 {a falling curve fails} -body {
    loop::kvco {0.55 915e6} {0.65 900e6}
} -returnCodes error -match glob -result {*falls*}

test loop-13 {negative pump current fails} -body {
    loop::margin $zero -0.5e-3 150e6
} -returnCodes error -match glob -result {*must be positive*}

test loop-14 {figures of a log} -body {
    loop::figures [file join $cases loop_pump.log] {iup_a idn_a idle_a}
} -result {iup_a 5.032150e-04 idn_a -4.978410e-04 idle_a 1.250000e-07}

test loop-15 {a missing figure fails} -body {
    loop::figures [file join $cases loop_pump.log] {iup_a icp_a}
} -returnCodes error -match glob -result {*0 values of icp_a*}

test loop-16 {a garbled figure fails} -body {
    loop::figures [file join $cases loop_pump.log] {garbled_a}
} -returnCodes error -match glob -result {*garbled_a is '3.1e-4x'*}

test loop-17 {a figure printed twice fails} -body {
    loop::figures [file join $cases loop_pump.log] {twice_a}
} -returnCodes error -match glob -result {*2 values of twice_a*}

removeFile loop_zero.txt
removeFile loop_third.txt
cleanupTests
