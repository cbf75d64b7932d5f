package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# the case in GDS2 text, copied to the scratch folder with one substitution
# and finished by the script with the cells given
proc finish {from to args} {
    set handle [open [file join $::cases extblock_resistors.txt] r]
    set text [string map [list $from $to] [read $handle]]
    close $handle
    set path [file join [temporaryDirectory] extblock_resistors.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return [exec $::python [file join $::root scripts extblock.py] $path {*}$args]
}

# shapes on nSD (7) and EXTBlock (111) in each cell of the finished case
proc added {} {
    set handle [open [file join [temporaryDirectory] extblock_resistors.txt] r]
    set text [read $handle]
    close $handle
    set counts [dict create]
    foreach line [split $text \n] {
        regexp {^STRNAME (\S+)} $line -> cell
        if {[regexp {^LAYER (7|111) *$} $line -> layer]} {
            dict incr counts "$cell $layer"
        }
    }
    return [lsort -stride 2 -index 0 $counts]
}

test extblock-1 {EXTBlock over every resistor, nSD only over those in the cells named} -body {
    set printed [finish {} {} res_high]
    list [lindex [split $printed :] end] [added]
} -result {{ EXTBlock over 4 resistor(s), nSD over 2 of them as rhigh} {{res_high 111} 1 {res_high 7} 1 {res_low 111} 1}}

test extblock-2 {with no cell named every resistor stays rppd} -body {
    finish {} {}
    added
} -result {{res_high 111} 1 {res_low 111} 1}

test extblock-3 {a named cell without a resistor fails} -body {
    finish {} {} res_high plain
} -returnCodes error -match glob -result {*no resistor in plain}

test extblock-4 {a resistor without pSD fails} -body {
    finish "LAYER 14 \n" "LAYER 15 \n" res_high
} -returnCodes error -match glob -result {*has no pSD to copy}

removeFile extblock_resistors.txt
cleanupTests
