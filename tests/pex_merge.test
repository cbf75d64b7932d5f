package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts pex_merge.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test pex_merge-1 {fingers in either orientation merge, sums follow the drain, other devices stay} -body {
    set merged [pex_merge::merge [read_case pex_magic.spice] vco_core {vdd vss tank_p tank_n}]
    lrange [split [string trim $merged] \n] 1 end
} -result {{.subckt vco_core vdd vss tank_p tank_n} {XM0 a_n2172_6820_ tank_n tank_p vss sg13_lv_nmos w=4e-06 l=0.13u ng=2 ad=7.6e-13 as=8.8e-13 pd=4.76e-06 ps=5.38e-06 pre_layout=0} {XM1 a_n2172_6820_ tank_p tank_n vss sg13_lv_nmos w=2e-06 l=0.13u ng=1 ad=3.8e-13 as=3.8e-13 pd=2.38e-06 ps=2.38e-06 pre_layout=0} {X3 tank_p tank_n cap_cmim l=22.3u w=22.3u} {C0 tank_p vss 3.37591f} .ends}

test pex_merge-2 {ports that differ from the schematic's fail} -body {
    pex_merge::merge [read_case pex_magic.spice] vco_core {vdd vss tank_p tank_n vtune}
} -returnCodes error -match glob -result {*schematic ports*}

test pex_merge-3 {a garbled width fails} -body {
    pex_merge::merge [string map {w=2u w=2x} [read_case pex_magic.spice]] vco_core {vdd vss tank_p tank_n}
} -returnCodes error -match glob -result {*not a number '2x'*}

test pex_merge-4 {an extraction cut short fails} -body {
    pex_merge::merge [string map {.ends {}} [read_case pex_magic.spice]] vco_core {vdd vss tank_p tank_n}
} -returnCodes error -match glob -result {*no complete .subckt*}

test pex_merge-5 {schematic port order from its .subckt line} -body {
    pex_merge::ports ".subckt other a b\n.subckt vco_core vdd vss tank_p\n+ tank_n\n.ends" vco_core
} -result {vdd vss tank_p tank_n}

test pex_merge-6 {a resistor body reached only by capacitors is split onto its two ends} -body {
    set merged [pex_merge::merge [read_case pex_body.spice] vco_core {ivco vss}]
    lrange [split [string trim $merged] \n] 3 end
} -result {{X1 a_n2690_4720_ ivco vss rppd l=20u w=0.5u} {X2 a_n2690_4720_ vss cap_cmim l=20u w=20u} {C0a a_n2690_4720_ vss 1.3e-15} {C0b ivco vss 1.3e-15} {C1a a_n2690_4720_ ivco 2e-17} {C2b ivco a_n2690_4720_ 3e-17} .ends}

test pex_merge-7 {a net that only capacitors reach and that lies on no resistor fails} -body {
    pex_merge::merge [string map {{X1 a_n2690_4720# ivco vss rppd l=20u w=0.5u} {}} [read_case pex_body.spice]] vco_core {ivco vss}
} -returnCodes error -match glob -result {*lies on no resistor*}

cleanupTests
