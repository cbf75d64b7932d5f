package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts cpu_usage.tcl]

test cpu_usage-1 {a bench run, a check and the tool itself} -body {
    list [cpu_usage::owner /c/build/signoff/hulver/spec/lock/tt/loop /c] \
        [cpu_usage::owner /c/build/signoff/vco_core/drc /c/] \
        [cpu_usage::owner /c/build/signoff/hulver /c] [cpu_usage::owner /c/build/netlist /c]
} -result {{hulver lock} {vco_core drc} {hulver signoff} {}}

test cpu_usage-5 {a run of another tree is left out} -body {
    list [cpu_usage::owner /work/main/build/signoff/lock_reference/spec/lock_reference/tt /tmp/c] \
        [cpu_usage::owner /tmp/c/build/signoff/hulver/spec/cp/tt_sample_1 /tmp/c]
} -result {{} {hulver cp}}

test cpu_usage-6 {a command line with quotes and braces, read by its NUL separators} -body {
    list [cpu_usage::process_owner / "sh\0-c\0echo \"The\"The \{x\0/c/build/signoff/hulver/spec/cp/ss\0" /c] \
        [cpu_usage::process_owner /c/build/signoff/hulver/spec/lock/tt "ngspice\0-b\0" /c] \
        [cpu_usage::process_owner /tmp "make\0\"The\"The\0" /c]
} -result {{hulver cp} {hulver lock} {}}

test cpu_usage-2 {minutes summed by bench, the largest first} -body {
    cpu_usage::table {{101 5 60 hulver cp} {102 7 600 hulver lock} {103 9 30 hulver cp} {} {104 2 6 vco_core drc}}
} -result {{hulver lock 10.0} {hulver cp 1.5} {vco_core drc 0.1}}

test cpu_usage-3 {a garbled line fails} -body {
    cpu_usage::table {{101 5 sixty hulver cp}}
} -returnCodes error -match glob -result {*unreadable line*}

test cpu_usage-4 {nothing sampled fails} -body {
    cpu_usage::table {{}}
} -returnCodes error -match glob -result {*no process was sampled*}

cleanupTests
