package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts spice_netlist.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set kit [file join $cases counter_kit.spice]
set design [file join $cases counter_netlist.json]

# copy of the json case with one substitution
proc variant {pattern replacement} {
    set handle [open $::design r]
    set text [read $handle]
    close $handle
    regsub $pattern $text $replacement text
    return [makeFile $text counter_variant.json]
}

test counter_netlist-1 {kit pin order, continuation lines joined} -body {
    spice_netlist::kit_ports $kit
} -result {sg13g2_inv_1 {Y A VDD VSS} sg13g2_dfrbpq_1 {Q CLK D RESET_B VDD VSS}}

test counter_netlist-2 {instances follow the kit's pin order, supplies first in the port list} -body {
    spice_netlist::write $design toggle {vdd vss clk rst_n q} \
        [spice_netlist::kit_ports $kit] {VDD vdd VSS vss} {{* generated}}
} -result {* generated
.subckt toggle vdd vss clk rst_n q
x1 n5 q vdd vss sg13g2_inv_1
x2 q clk n5 rst_n vdd vss sg13g2_dfrbpq_1
.ends toggle
}

test counter_netlist-3 {a port left out of the list fails} -body {
    spice_netlist::write $design toggle {vdd vss clk q} \
        [spice_netlist::kit_ports $kit] {VDD vdd VSS vss} {}
} -returnCodes error -match glob -result {*port rst_n of toggle*}

test counter_netlist-4 {a cell that the kit lacks fails} -body {
    spice_netlist::write [variant sg13g2_inv_1 sg13g2_inv_9] toggle {vdd vss clk rst_n q} \
        [spice_netlist::kit_ports $kit] {VDD vdd VSS vss} {}
} -returnCodes error -match glob -result {*sg13g2_inv_9 is not in the kit*}

test counter_netlist-5 {a pin tied to a constant fails} -body {
    spice_netlist::write [variant {"A": \[4\]} {"A": ["0"]}] toggle {vdd vss clk rst_n q} \
        [spice_netlist::kit_ports $kit] {VDD vdd VSS vss} {}
} -returnCodes error -match glob -result {*pin A is tied to constant 0*}

test counter_netlist-6 {an open pin fails} -body {
    spice_netlist::write [variant {"RESET_B": \[3\]} {"SET_B": [3]}] toggle {vdd vss clk rst_n q} \
        [spice_netlist::kit_ports $kit] {VDD vdd VSS vss} {}
} -returnCodes error -match glob -result {*leaves pin RESET_B open*}

test counter_netlist-7 {a missing kit library fails} -body {
    spice_netlist::kit_ports [file join $cases counter_no_such_kit.spice]
} -returnCodes error -match glob -result {*no such file*}

removeFile counter_variant.json
cleanupTests
