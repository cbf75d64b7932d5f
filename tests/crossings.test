package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts crossings.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set config [crossings::load_config crossings_config.toml $cases]

# a crossing folder of runs from the case files, as make crossings leaves it
proc make_runs {folder crossing runs} {
    file delete -force $folder
    file mkdir [file join $folder $crossing]
    foreach {bench log values} $runs {
        if {$log ne ""} {
            file copy [file join $::cases $log] [file join $folder $crossing $bench.log]
        }
        if {$values ne ""} {
            file mkdir [file join $folder $crossing $bench spec]
            file copy [file join $::cases $values] [file join $folder $crossing $bench spec values.csv]
        }
    }
    return $folder
}

set runs [make_runs [file join [temporaryDirectory] crossings_runs] fast_1v32_m20c {
    pfd crossings_pfd_run.txt crossings_values.csv
    cp crossings_cp_run.txt crossings_empty_values.csv
    tune crossings_tune_run.txt crossings_empty_values.csv
}]

test crossings-1 {benches and their kinds, with the include followed} -body {
    dict get $config benches
} -result {lock {kind command} tune {kind command} pfd {kind deck} cp {kind deck}}

test crossings-2 {rows from both files with their limits} -body {
    lmap name [dict keys [dict get $config rows]] {
        list $name [crossings::limit_text [dict get $config rows $name]]
    }
} -result {{lock {at most 200 ppm}} {tuning_range {at least 0 MHz}} {phase_stretch {at least 1000 (stretch)}} {cp_mismatch {at most 5 %}} {icp_spread {sigma/mean at most 0.02}} {pfd_reset_min {at least 120 ps}} {pfd_reset_max {at most 600 ps}}}

test crossings-3 {a row's figure, samples and stretch} -body {
    set row [dict get $config rows cp_mismatch]
    list [dict get $row bench] [dict get $row figure] [dict get $row samples] \
        [dict get [dict get $config rows phase_stretch] stretch]
} -result {cp mismatch_pct 20 1}

test crossings-4 {corners take typical passives unless set} -body {
    dict get $config corners
} -result {tt {process tt vdd 1.2 temp 27 res typical cap typical} fast {process ff vdd 1.32 temp 85 res bcs cap bcs}}

test crossings-5 {escaped quotes in a string} -body {
    set section [lindex [crossings::read_toml [file join $cases crossings_config.toml]] 7]
    dict get $section keys about
} -result {pulse width when "ref" and fb arrive together}

test crossings-6 {an array over several lines fails} -body {
    crossings::read_toml [file join $cases crossings_garbled.toml]
} -returnCodes error -match glob -result {*crossings_garbled.toml:8: array does not end on its line}

test crossings-7 {a limit given as a string fails} -body {
    crossings::load_config crossings_min_text.toml $cases
} -returnCodes error -match glob -result {*min of a \[\[spec\]\] entry is not a number}

test crossings-8 {a missing configuration fails} -body {
    crossings::load_config crossings_missing.toml $cases
} -returnCodes error -match glob -result {*no such file*crossings_missing.toml}

test crossings-9 {a line that is no key, header or comment fails} -body {
    set path [makeFile "\[\[bench\]\]\nname = \"pfd\"\ndeck benches/pfd.sp\n" crossings_bare.toml]
    crossings::read_toml $path
} -returnCodes error -match glob -result {*crossings_bare.toml:3: cannot read 'deck benches/pfd.sp'}

test crossings-10 {an unknown escape fails} -body {
    set path [makeFile "name = \"a\\q\"\n" crossings_escape.toml]
    crossings::read_toml $path
} -returnCodes error -match glob -result {*unknown escape*}

test crossings-11 {a crossing moves the corner's supply and temperature} -body {
    set crossing [crossings::parse_crossing fast_1v08_m20c:fast:vdd=1.08:temp=-20 [dict get $config corners]]
    list [dict get $crossing conditions] [crossings::heading $crossing]
} -result {{process ff vdd 1.08 temp -20 res bcs cap bcs} {ff, 1.08 V, -20 C}}

test crossings-12 {a sweep in a crossing fails} -body {
    crossings::parse_crossing tt_low:tt:vdd=1.08,1.32 [dict get $config corners]
} -returnCodes error -result {crossings: tt_low: 'vdd=1.08,1.32' is not vdd=VALUE or temp=VALUE}

test crossings-13 {an unknown corner fails} -body {
    crossings::parse_crossing hot:typical:temp=85 [dict get $config corners]
} -returnCodes error -result {crossings: hot: no corner typical}

test crossings-14 {runs leave out the lock benches} -body {
    crossings::run_list $config signoff/hulver.toml build/crossings {fast_1v08_85c:fast:vdd=1.08}
} -result {{command fast_1v08_85c tune signoff sim signoff/hulver.toml tune --corner fast --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_1v08_85c/tune} {deck fast_1v08_85c pfd signoff sim signoff/hulver.toml pfd --corner fast --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_1v08_85c/pfd} {deck fast_1v08_85c cp signoff sim signoff/hulver.toml cp --corner fast --at vdd=1.08 --samples 0 -j 1 --out build/crossings/fast_1v08_85c/cp}}

test crossings-15 {values of a run} -body {
    crossings::read_values [file join $cases crossings_values.csv]
} -result {pfd_reset_min {{104.2 {fast temp=-20.0 vdd=1.32}}} pfd_reset_max {{104.2 {fast temp=-20.0 vdd=1.32}}}}

test crossings-16 {a value that is not a number fails} -body {
    crossings::read_values [file join $cases crossings_values_garbled.csv]
} -returnCodes error -match glob -result {*:2: value of pfd_reset_min is not a number: 'none'}

test crossings-17 {missing values fail} -body {
    crossings::read_values [file join $cases crossings_missing.csv]
} -returnCodes error -match glob -result {*no such file*}

test crossings-18 {a log's rows, figures and exit code} -body {
    set log [crossings::read_log [file join $cases crossings_pfd_run.txt] pfd]
    list [dict get $log exit] [dict get $log rows] [dict get $log figures reset_ps] [dict get $log fault]
} -result {1 {pfd_reset_min {missed {104.2 ps (at least 120) at fast temp=-20.0 vdd=1.32}} pfd_reset_max {met {104.2 ps (at most 600) at fast temp=-20.0 vdd=1.32}}} 104.2 {}}

test crossings-19 {a failed bench's fault} -body {
    set log [crossings::read_log [file join $cases crossings_tune_run.txt] tune]
    list [dict get $log fault] [lindex [dict get $log rows tuning_range] 0]
} -result {{tclsh exited with 1: vco: fewer than three cycles in the window; see build/crossings/fast_1v32_m20c/tune/spec/tune/fast_temp_-20.0_vdd_1.32/command.log} {not measured}}

test crossings-20 {figures past the first 30 are counted, not a fault} -body {
    set path [makeFile "signoff sim x tune\ntune fast vdd=1.08: a_mhz=851.21, b_mhz=885.24 and 31 more\nexit 0" crossings_more.txt]
    set log [crossings::read_log $path tune]
    list [dict get $log figures] [dict get $log fault]
} -result {{a_mhz 851.21 b_mhz 885.24} {}}

test crossings-21 {a log without its exit line has no exit code} -body {
    dict get [crossings::read_log [file join $cases crossings_cp_stopped.txt] cp] exit
} -result {}

test crossings-22 {a log without its command fails} -body {
    crossings::read_log [file join $cases crossings_values.csv] pfd
} -returnCodes error -match glob -result {*the first line is not a signoff sim command}

test crossings-23 {rows at one crossing: met, missed, failed and unjudged} -body {
    set results [crossings::collect $config $runs fast_1v32_m20c]
    lmap name {pfd_reset_min pfd_reset_max tuning_range cp_mismatch icp_spread} {
        lrange [dict get $results $name] 0 1
    }
} -result {{missed 104.2} {met 104.2} {failed {}} {unjudged 0.999} {failed {}}}

test crossings-24 {a sampled row's figure beside its limit} -body {
    set row [dict get $config rows cp_mismatch]
    list [crossings::outside $row 4.9] [crossings::outside $row 5.1]
} -result {0 1}

test crossings-25 {a missing run fails its rows} -body {
    set results [crossings::collect $config $runs tt_1v32_85c]
    dict get $results pfd_reset_min
} -result [list failed {} "crossings: no such file [file join $runs tt_1v32_85c pfd.log]"]

test crossings-26 {a stopped run fails its rows} -body {
    set stopped [make_runs [file join [temporaryDirectory] crossings_stopped] tt_1v32_85c {
        cp crossings_cp_stopped.txt crossings_empty_values.csv
    }]
    dict get [crossings::collect $config $stopped tt_1v32_85c] cp_mismatch
} -result {failed {} {the run was stopped before it ended}}

test crossings-27 {the table marks misses and failures and counts them} -body {
    set output [file join [temporaryDirectory] crossings.rst]
    set bad [crossings::write_table $config $runs {fast_1v32_m20c:fast:temp=-20} $output "made here"]
    set handle [open $output r]
    set text [read $handle]
    close $handle
    list $bad [regexp {\*\*104.2 missed\*\*} $text] [regexp {fast_1v32_m20c, tune: tclsh exited} $text] \
        [regexp {not in the table: lock\.} $text] [string match "*made here*" $text] \
        [string match ".. Generated by scripts/crossings.tcl*" $text]
} -result {4 1 1 1 1 1}

test crossings-28 {rows at fewer corners are named below the table, crossings of their own are not} -body {
    set fewer [crossings::load_config crossings_fewer.toml $cases]
    set fewer_runs [make_runs [file join [temporaryDirectory] crossings_fewer_runs] fast_1v32_m20c {
        pfd crossings_pfd_fewer_run.txt crossings_fewer_values.csv
        cp crossings_cp_run.txt crossings_empty_values.csv
        tune crossings_tune_run.txt crossings_empty_values.csv
    }]
    set fewer_output [file join [temporaryDirectory] crossings_fewer.rst]
    set bad [crossings::write_table $fewer $fewer_runs {fast_1v32_m20c:fast:temp=-20} $fewer_output "made here"]
    set handle [open $fewer_output r]
    set text [string map {\n " "} [read $handle]]
    close $handle
    file delete -force $fewer_runs $fewer_output
    list $bad [crossings::fewer_corners $fewer [dict keys [dict get $fewer rows]]] \
        [regexp {\*\*104.2 missed\*\*.*\*\*104.2 missed\*\*} $text] \
        [regexp {These rows are judged at fewer corners than the others, each at its corners' own supply and temperature: ``pfd_typical`` at tt \(judged at typical\)\.} $text]
} -result {5 {{``pfd_typical`` at tt (judged at typical)}} 1 1}

file delete -force $runs $stopped $output
cleanupTests
