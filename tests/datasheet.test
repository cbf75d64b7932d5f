package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts datasheet.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# a finished run as .ci/run leaves it, from the case files; each pair of
# replacements puts a case file (or any file by its full path), or nothing,
# at a path of the run
proc make_run {name {replacements {}}} {
    set run [file join [temporaryDirectory] $name]
    file delete -force $run
    set files {
        signoff/hulver.toml datasheet_config.toml
        signoff/hulver.limits.toml datasheet_limits.toml
        signoff/vco_core.toml datasheet_core.toml
        signoff/vco_core.limits.toml datasheet_core_limits.toml
        signoff/pending datasheet_pending
        benches/pfd.sp datasheet_deck_pfd.sp
        benches/cp.sp datasheet_deck_cp.sp
        benches/standby.sp datasheet_deck_standby.sp
        benches/vco_startup.sp datasheet_deck_vco_startup.sp
        cells/hulver_pll.spice datasheet_top.spice
        build/netlist/hulver_pll.spice datasheet_top.spice
        build/netlist/bias_probe.spice datasheet_bias_probe.spice
        build/signoff/hulver/report.json datasheet_report.json
        build/signoff/hulver/spec/values.csv datasheet_values.csv
        build/signoff/hulver/spec/table.md datasheet_table.md
        build/signoff/hulver/spec/phase_noise/tt/command.log datasheet_phase_noise.txt
        build/signoff/vco_core/report.json datasheet_core_report.json
        build/signoff/vco_core/spec/values.csv datasheet_core_values.csv
        build/signoff/vco_core/spec/table.md datasheet_core_table.md
    }
    foreach corner {tt slow fast} {
        lappend files build/signoff/hulver/spec/lock/$corner/command.log datasheet_lock.txt \
            build/signoff/hulver/spec/tune/$corner/command.log datasheet_tune.txt \
            build/signoff/hulver/spec/standby/$corner/run.log datasheet_standby.txt \
            build/signoff/hulver/spec/loop/$corner/command.log datasheet_loop.txt
    }
    foreach {path source} [dict merge $files $replacements] {
        if {$source eq ""} continue
        file mkdir [file dirname [file join $run $path]]
        file copy [file join $::cases $source] [file join $run $path]
    }
    return $run
}

proc entries {pairs} {
    lmap {corner value} $pairs {list $corner {} {} $value}
}

set run [make_run datasheet_run]
set configs [datasheet::load_configs $run]
set hulver [dict get $configs hulver]
set values_path [file join $run build signoff hulver spec values.csv]

# configurations

test datasheet-1 {both configurations, the included limits read first} -body {
    list [dict keys $configs] [dict get $hulver kind] [dict get $configs vco_core kind] \
        [dict keys [dict get $hulver corners]] [dict get $hulver drawn]
} -result {{hulver vco_core} models analog {tt slow fast} vco_core}

test datasheet-2 {row to bench from the figure, from both files} -body {
    lmap name {lock cp_mismatch logic_reset pfd_reset_min prescaler_slow_hot} {
        dict get $hulver rows $name bench
    }
} -result {lock cp logic pfd cp}

test datasheet-3 {one configuration of kind models} -body {
    datasheet::main_config $configs
} -result hulver

# values

test datasheet-4 {least, typical and greatest, least before greatest} -body {
    datasheet::summary [entries {tt 2.0 slow 1.0 fast 3.0}]
} -result {least 1.0 typical 2.0 greatest 3.0 count 3 tt_count 1 corners {tt slow fast}}

test datasheet-5 {least, typical and greatest, greatest before least} -body {
    datasheet::summary [entries {tt 2.0 slow 3.0 fast 1.0}]
} -result {least 1.0 typical 2.0 greatest 3.0 count 3 tt_count 1 corners {tt slow fast}}

test datasheet-6 {a known answer from values.csv, samples included} -body {
    set values [datasheet::read_values $values_path $hulver]
    lmap name {lock tuning_range cp_mismatch flow_hold} {
        set summary [datasheet::summary [dict get $values $name]]
        list [dict get $summary least] [dict get $summary typical] [dict get $summary greatest]
    }
} -result {{1.8 25.7 74.0} {9.9 29.9 44.4} {0.2 1.0 2.9} {-0.05 -0.05 -0.05}}

test datasheet-7 {a row without tt has no typical} -body {
    set values [datasheet::read_values $values_path $hulver]
    set summary [datasheet::summary [dict get $values prescaler_slow_hot]]
    list [dict get $summary typical] [dict get $summary corners] [lindex [dict get $values prescaler_slow_hot] 1]
} -result {{} slow {slow {} {temp=85 vdd=1.32} 0.0}}

test datasheet-8 {the model rows are read with the others} -body {
    set values [datasheet::read_values $values_path $hulver]
    lmap name {model_agreement logic_bench logic_reset flow_setup} {dict get $values $name}
} -result {{{tt {} {} 8.4}} {{tt {} {} 0.0}} {{tt {} {} 0.0}} {{tt {} {} 1.25}}}

test datasheet-9 {a missing values.csv fails} -body {
    datasheet::read_values [file join $run missing.csv] $hulver
} -returnCodes error -match glob -result {*no such file*missing.csv}

test datasheet-10 {a value that is no number fails} -body {
    set path [makeFile "row,where,value,unit,netlist\nlock,tt,25.7,ppm,schematic\nlock,slow,n/a,ppm,schematic\n" datasheet_nan.csv]
    datasheet::read_values $path $hulver
} -returnCodes error -match glob -result {*datasheet_nan.csv:3: value of lock is not a number: 'n/a'}

test datasheet-11 {nan is no number either} -body {
    set path [makeFile "row,where,value,unit,netlist\nlock,tt,nan,ppm,schematic\n" datasheet_nan.csv]
    datasheet::read_values $path $hulver
} -returnCodes error -match glob -result {*value of lock is not a number: 'nan'}

test datasheet-12 {a row that the limits do not have fails} -body {
    set path [makeFile "row,where,value,unit,netlist\nlock_time,tt,1.2,us,schematic\n" datasheet_row.csv]
    datasheet::read_values $path $hulver
} -returnCodes error -match glob -result {*datasheet_row.csv:2: row lock_time is not in the configuration}

test datasheet-13 {a corner that the limits do not have fails} -body {
    set path [makeFile "row,where,value,unit,netlist\nlock,typical,25.7,ppm,schematic\n" datasheet_corner.csv]
    datasheet::read_values $path $hulver
} -returnCodes error -match glob -result {*'typical' names no corner*}

test datasheet-14 {a unit other than the row's fails} -body {
    set path [makeFile "row,where,value,unit,netlist\nlock,tt,0.0257,ppk,schematic\n" datasheet_unit.csv]
    datasheet::read_values $path $hulver
} -returnCodes error -match glob -result {*unit 'ppk' of lock, not 'ppm'}

test datasheet-15 {a short line fails} -body {
    set path [makeFile "row,where,value,unit,netlist\nlock,tt,25.7\n" datasheet_short.csv]
    datasheet::read_values $path $hulver
} -returnCodes error -match glob -result {*3 fields, not 5}

test datasheet-16 {a header of another format fails} -body {
    set path [makeFile "row,corner,value\nlock,tt,25.7\n" datasheet_header.csv]
    datasheet::read_values $path $hulver
} -returnCodes error -match glob -result {*unexpected header 'row,corner,value'}

test datasheet-17 {no values fail rather than sum to nothing} -body {
    datasheet::summary {}
} -returnCodes error -match glob -result {*no values*}

# status

test datasheet-18 {signoff's own status by about text, escaped bars and stretch} -body {
    set statuses [datasheet::read_status [file join $run build signoff hulver spec table.md] $hulver]
    lmap name {lock reference_spur cp_mismatch flow_routed flow_hold logic_bench} {dict get $statuses $name}
} -result {met missed met {not measured} missed met}

test datasheet-19 {an unknown status fails} -body {
    set text [string map {{| met on the schematic |} {| passed |}} [viewFile datasheet_table.md $cases]]
    set path [makeFile $text datasheet_status.md]
    datasheet::read_status $path $hulver
} -returnCodes error -match glob -result {*unknown status 'passed' of row lock}

test datasheet-20 {a row missing from table.md fails} -body {
    set lines [split [viewFile datasheet_table.md $cases] \n]
    set path [makeFile [join [lreplace $lines 4 4] \n] datasheet_short.md]
    datasheet::read_status $path $hulver
} -returnCodes error -match glob -result {*no status of row reference_spur}

test datasheet-21 {a table line that no row is about fails} -body {
    set text "[viewFile datasheet_table.md $cases]\n| lock time | at most 2 | 1 | us | tt | 1 | 1 | met |"
    set path [makeFile $text datasheet_extra.md]
    datasheet::read_status $path $hulver
} -returnCodes error -match glob -result {*no row of the configuration is about 'lock time'}

# sources

test datasheet-22 {source of each figure} -body {
    lmap name {lock cp_mismatch standby_reference phase_margin model_agreement logic_bench logic_reset flow_setup} {
        datasheet::source_of $hulver [dict get $hulver rows $name] $run
    }
} -result [list "extracted vco_core, other blocks schematic" schematic \
    "extracted vco_core, other blocks schematic" "model (linear loop equations)" \
    "model against transistors (extracted core, other blocks schematic)" \
    "RTL (Verilator, around the loop model)" "synthesised netlist (Icarus)" "routed layout (OpenROAD)"]

test datasheet-23 {the drawn block's own configuration is extracted layout} -body {
    set core [dict get $configs vco_core]
    datasheet::source_of $core [dict get $core rows vco_startup] $run
} -result {extracted layout}

test datasheet-24 {a deck's instances through its includes and continuation lines} -body {
    list [datasheet::instantiated [file join $run benches standby.sp] $run] \
        [datasheet::instantiated [file join $run benches cp.sp] $run]
} -result {{bias cap_cmim hulver_pll vco_core} {bias cp sg13_lv_nmos}}

test datasheet-25 {a bench that the configuration lacks fails} -body {
    datasheet::source_of $hulver [dict create name spur bench spectrum figure spur_dbc] $run
} -returnCodes error -match glob -result {*no bench spectrum*}

test datasheet-26 {a deck's missing include fails} -body {
    set broken [make_run datasheet_broken {build/netlist/bias_probe.spice {}}]
    datasheet::source_of $hulver [dict get $hulver rows cp_mismatch] $broken
} -returnCodes error -match glob -result {*no such file*bias_probe.spice}

# bench logs

test datasheet-27 {band picked and each band at vpre} -body {
    dict get [datasheet::band_picks [file join $run build signoff hulver spec] {tt slow}] slow
} -result {band 2 vpre 0.6004 frequencies {980.773 939.729 903.090 870.029} tune_band 2}

test datasheet-28 {a band_pick that is no band code fails} -body {
    file mkdir [file join [temporaryDirectory] picks lock tt]
    makeFile "band_pick = 4\nvpre_v = 0.6\n" command.log [file join [temporaryDirectory] picks lock tt]
    datasheet::band_picks [file join [temporaryDirectory] picks] tt
} -returnCodes error -match glob -result {*band_pick '4' is not a band code}

test datasheet-29 {a lock log without band_pick fails} -body {
    file mkdir [file join [temporaryDirectory] picks lock tt]
    makeFile "vpre_v = 0.6\n" command.log [file join [temporaryDirectory] picks lock tt]
    datasheet::band_picks [file join [temporaryDirectory] picks] tt
} -returnCodes error -match glob -result {*command.log: no band_pick}

test datasheet-30 {a printed figure that is no number fails} -body {
    set path [makeFile "band_pick = two\n" datasheet_printed.log]
    datasheet::printed $path
} -returnCodes error -match glob -result {*band_pick is not a number: 'two'}

test datasheet-31 {standby current with en low} -body {
    datasheet::standby [file join $run build signoff hulver spec] {tt fast}
} -result {tt 9.594093e-01 fast 9.594093e-01}

test datasheet-32 {a missing standby log fails} -body {
    datasheet::standby [file join $run build signoff hulver spec] {tt typical}
} -returnCodes error -match glob -result {*no such file*typical*run.log}

test datasheet-33 {the corner with the most current, in both orders} -body {
    list [datasheet::highest {tt 0.96 fast 10.75 slow 0.45}] [datasheet::highest {fast 10.75 tt 0.96 slow 0.45}] \
        [datasheet::highest {tt 0.96 slow 0.45 fast 10.75}]
} -result {fast fast fast}

test datasheet-34 {the Leeson curve gives the bench's own figure at 1 MHz} -body {
    lassign [datasheet::printed [file join $cases datasheet_phase_noise.txt]] values notes
    set curve [datasheet::leeson_curve $values 27 phase_noise.log]
    set at [lsearch -exact -index 0 -real -inline $curve 1e6]
    list [format %.1f [lindex $at 1]] [llength $curve] $notes
} -result {-128.0 41 {{pn_1mhz_dbc is a Leeson estimate power summed with the tail current's term}}}

test datasheet-35 {printed figures that do not give the printed estimate fail} -body {
    lassign [datasheet::printed [file join $cases datasheet_phase_noise.txt]] values
    dict set values q_loaded 4.4
    datasheet::leeson_curve $values 27 phase_noise.log
} -returnCodes error -match glob -result {*give -121.8? dBc/Hz at 1 MHz, not the printed -127.96}

test datasheet-35b {a total that is not the sum of its printed terms fails} -body {
    lassign [datasheet::printed [file join $cases datasheet_phase_noise.txt]] values
    dict set values pn_tail_1mhz_dbc -129.22
    datasheet::leeson_curve $values 27 phase_noise.log
} -returnCodes error -match glob -result {*terms sum to -125.5? dBc/Hz at 1 MHz, not the printed -127.64}

# pending and report

test datasheet-36 {pending rows by configuration and row} -body {
    set pending [datasheet::read_pending [file join $run signoff pending]]
    list [llength $pending] [datasheet::pending_reason $pending hulver flow_hold] \
        [datasheet::pending_reason $pending vco_core flow_hold] [datasheet::pending_reason $pending hulver lock]
} -result {3 {hold slack of the routed counter is negative at fast} {} {}}

test datasheet-37 {a pending line without a reason fails} -body {
    set path [makeFile "hulver:spec:lock\n" datasheet_pending]
    datasheet::read_pending $path
} -returnCodes error -match glob -result {*datasheet_pending:1: no reason for 'hulver:spec:lock'}

test datasheet-38 {notes of the checks that ran, without the rows' own} -body {
    set report [datasheet::read_report [file join $run build signoff hulver report.json]]
    datasheet::report_notes $report $hulver
} -result {{the project's own commands, whose figures are taken as printed: lock, tune, loop}}

test datasheet-39 {a report that is not JSON fails} -body {
    set path [makeFile "verdict OPEN\n" datasheet_report.json]
    datasheet::read_report $path
} -returnCodes error -match glob -result {*not JSON*}

# the whole document

test datasheet-40 {the document names its generator and run first} -body {
    set data [datasheet::collect $run abc1234]
    set lines [split [datasheet::document $data] \n]
    list [lindex $lines 0] [string match "*scripts/datasheet.tcl*" [lindex $lines 1]] \
        [string match "*commit abc1234, whose reports were written 20*UTC." [lindex $lines 2]]
} -result {.. 1 1}

test datasheet-41 {a row without a figure is printed plainly, never as a blank} -body {
    set data [datasheet::collect $run abc1234]
    set text [datasheet::document $data]
    set start [string first "(``flow_routed``)" $text]
    set cells [string range $text $start [expr {[string first "   * -" $text $start] - 1}]]
    regexp -all -inline -line {^     - .*$} $cells
} -result {{     - not measured} {     - not measured} {     - not measured} {     - count} {     - at most 0} {     - not measured, pending} {     - routed layout (OpenROAD)}}

test datasheet-42 {a missed row keeps its figure and says so} -body {
    set data [datasheet::collect $run abc1234]
    set text [datasheet::document $data]
    set start [string first "(``flow_hold``)" $text]
    set cells [string range $text $start [expr {[string first "   * -" $text $start] - 1}]]
    regexp -all -inline -line {^     - .*$} $cells
} -result {{     - -0.05} {     - -0.05} {     - -0.05} {     - ns} {     - at least 0} {     - not met, pending} {     - routed layout (OpenROAD)}}

test datasheet-43 {a row measured but absent from table.md fails the whole run} -body {
    set lines [split [viewFile datasheet_table.md $cases] \n]
    set path [makeFile [join [lreplace $lines 2 2] \n] datasheet_table_short.md]
    set broken [make_run datasheet_short [list build/signoff/hulver/spec/table.md $path]]
    datasheet::collect $broken abc1234
} -returnCodes error -match glob -result {*no status of row lock}

test datasheet-44 {a run without its phase noise log fails} -body {
    set broken [make_run datasheet_no_noise {build/signoff/hulver/spec/phase_noise/tt/command.log {}}]
    datasheet::collect $broken abc1234
} -returnCodes error -match glob -result {*no such file*phase_noise*command.log}

test datasheet-45 {a run whose top level has other ports fails} -body {
    set path [makeFile ".subckt hulver_pll vdd vss en ref band lo_p lo_n\n.ends" datasheet_top_other.spice]
    set broken [make_run datasheet_ports [list cells/hulver_pll.spice $path]]
    datasheet::document [datasheet::collect $broken abc1234]
} -returnCodes error -match glob -result {*hulver_pll has the ports*}

test datasheet-46 {a folder that is no git clone fails} -body {
    datasheet::identity [file join [temporaryDirectory] datasheet_none]
} -returnCodes error -match glob -result {*no such run*}

# supply ripple from the tune bench's pushing

proc ripple_run {name steep} {
    set run [make_run $name [list build/signoff/hulver/spec/tune/$steep/command.log datasheet_tune_steep.txt]]
    return [file join $run build signoff hulver spec]
}

test datasheet-47 {the worst corner allows the least ripple, wherever it stands} -body {
    lmap steep {slow fast tt} {
        set text [join [datasheet::supply_ripple [ripple_run datasheet_ripple $steep] {tt slow fast} "CI run"] \n]
        regexp -inline {below \S+ mV, set at [a-z_]+} [string map {\n { }} $text]
    }
} -result {{{below 1.20 mV, set at slow}} {{below 1.20 mV, set at fast}} {{below 1.20 mV, set at tt}}}

test datasheet-48 {each corner's pushing and ripple in the table, the step from the printed names} -body {
    set text [join [datasheet::supply_ripple [ripple_run datasheet_ripple fast] {tt fast} "CI run"] \n]
    list [regexp -all -inline -line {^     - .*$} $text] [regexp -inline {whole supply \S+ mV} $text] \
        [regexp -inline {is \S+ MHz/V} [string map {\n { }} $text]]
} -result {{{     - Lock point vtune (V)} {     - Pushing (MHz/V)} {     - Ripple for -50 dBc (mV)} {     - 0.697} {     - -112.9} {     - 1.604} {     - 0.471} {     - -151.3} {     - 1.197}} {{whole supply 20 mV}} {{is -151.3 MHz/V}}}

test datasheet-49 {a tune log without the ripple fails} -body {
    set run [make_run datasheet_ripple [list build/signoff/hulver/spec/tune/fast/command.log datasheet_tune_no_ripple.txt]]
    datasheet::supply_ripple [file join $run build signoff hulver spec] {tt slow fast} "CI run"
} -returnCodes error -match glob -result {*fast/command.log: no ripple_50dbc_mv}

test datasheet-50 {a garbled ripple fails} -body {
    set run [make_run datasheet_ripple [list build/signoff/hulver/spec/tune/slow/command.log datasheet_tune_garbled.txt]]
    datasheet::supply_ripple [file join $run build signoff hulver spec] {tt slow fast} "CI run"
} -returnCodes error -match glob -result {*ripple_50dbc_mv is not a number: '1.6O4'}

test datasheet-51 {the document states the ripple with its worst corner} -body {
    set text [datasheet::document [datasheet::collect [make_run datasheet_ripple \
        [list build/signoff/hulver/spec/tune/slow/command.log datasheet_tune_steep.txt]] abc1234]]
    list [string match "*\nSupply ripple\n-------------\n*" $text] \
        [regexp -inline {below \S+ mV, set at [a-z_]+} [string map {\n { }} $text]]
} -result {1 {{below 1.20 mV, set at slow}}}

# the locked carrier

test datasheet-57 {the locked carrier's figures at 1 MHz at each corner} -body {
    lassign [datasheet::locked_noise [file join $run build signoff hulver spec] {tt fast}] figures notes
    list [dict keys $figures] [dict get $figures fast] [llength $notes]
} -result {{tt fast} {vco_alone -127.56 vco -131.06 r2 -124.23 r3 -129.11 pump -116.76 reference -118.04 divider -120.89 locked -112.95} 2}

test datasheet-53 {the locked curve from 10 kHz to 10 MHz, its 1 MHz row the printed figures} -body {
    set curve [datasheet::locked_curve [file join $cases datasheet_loop.txt]]
    list [llength $curve] [lindex $curve 0 0] [lindex $curve end 0] [lindex $curve 20]
} -result {31 10000 1e+07 {1e+06 -127.56 -131.06 -124.23 -129.11 -116.76 -118.04 -120.89 -112.95}}

test datasheet-54 {a curve that does not give the printed figure fails} -body {
    set text [string map {{locked_curve: 1e+06 -127.56 -131.06 -124.23} {locked_curve: 1e+06 -127.56 -131.06 -121.23}} \
        [viewFile datasheet_loop.txt $cases]]
    datasheet::locked_curve [makeFile $text datasheet_loop_other.txt]
} -returnCodes error -match glob -result {*gives -121.23 dBc/Hz for r2 at 1 MHz, not the printed -124.23}

test datasheet-55 {a log without the pump's term fails} -body {
    set text [string map {{pn_locked_pump_1mhz_dbc = -116.76} {}} [viewFile datasheet_loop.txt $cases]]
    file mkdir [file join [temporaryDirectory] locked loop tt]
    makeFile $text command.log [file join [temporaryDirectory] locked loop tt]
    datasheet::locked_noise [file join [temporaryDirectory] locked] tt
} -returnCodes error -match glob -result {*command.log: no pn_locked_pump_1mhz_dbc}

test datasheet-56 {a garbled or short curve fails} -body {
    set garbled [string map {{locked_curve: 1e+07 -147.64} {locked_curve: 1e+07 -147.6x}} [viewFile datasheet_loop.txt $cases]]
    set lines [lsearch -all -inline -not [split [viewFile datasheet_loop.txt $cases] \n] {locked_curve: [0-9]*}]
    list [catch {datasheet::locked_curve [makeFile $garbled datasheet_loop_garbled.txt]} one] $one \
        [catch {datasheet::locked_curve [makeFile [join $lines \n] datasheet_loop_short.txt]} two] $two
} -result [list 1 "datasheet: [file join [temporaryDirectory] datasheet_loop_garbled.txt]: locked_curve value '-147.6x' is not a number" \
    1 "datasheet: [file join [temporaryDirectory] datasheet_loop_short.txt]: fewer than two locked_curve rows"]

test datasheet-57 {the document has the locked carrier's table and plot} -body {
    set text [datasheet::document [datasheet::collect $run abc1234]]
    set start [string first "Phase noise at 1 MHz offset in dBc/Hz" $text]
    set table [string range $text $start [expr {[string first ".. figure::" $text $start] - 1}]]
    list [regexp -all -inline -line {^   \* - (tt|slow|fast)$} $table] \
        [string match "*- -112.95*" $table] [string match "*- -113.0*" $table] \
        [string match "*datasheet_locked_noise.png*" $text]
} -result {{{   * - tt} tt {   * - slow} slow {   * - fast} fast} 0 1 1}

test datasheet-58 {each bench's table and plot names its netlists and the run} -body {
    set text [string map {"\n   " " "} [datasheet::document [datasheet::collect $run abc1234]]]
    set found {}
    foreach caption {
        "Standby current, standby bench, "
        "Supply pushing at the lock point, tune bench, "
        "Tuning curves of the extracted core, loaded by the prescaler, in each band at every corner (tune bench, "
        "Lock from enable at tt (lock bench, "
        "phase_noise bench printed (phase_noise bench, "
        "Phase noise at 1 MHz offset in dBc/Hz, loop bench, "
    } {
        set start [string first $caption $text]
        set end [string first "CI run of abc1234" $text $start]
        lappend found [expr {$start < 0 || $end < 0 ? "missing" :
            [string range $text [expr {$start + [string length $caption]}] [expr {$end - 3}]]}]
    }
    set found
} -result {{extracted vco_core, other blocks schematic} {extracted vco_core, other blocks schematic} {extracted vco_core, other blocks schematic} {extracted vco_core, other blocks schematic} {extracted vco_core, other blocks schematic} {model (linear loop equations)}}

foreach folder {datasheet_run datasheet_short datasheet_ports datasheet_broken datasheet_no_noise datasheet_ripple picks locked} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
