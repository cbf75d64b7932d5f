package require csv

namespace eval crossings {
    namespace export read_toml load_config parse_crossing run_list read_values read_log \
        collect write_table
    variable statuses {met missed measured {not measured}}
}

# toml reader

# The reader takes what the project's configurations use: headers, bare keys,
# and one-line strings, numbers, booleans, arrays and inline tables. Anything
# else (multi-line arrays and strings, dotted or quoted keys, dates) is an
# error, so that a key is never read wrongly.
proc crossings::read_toml {path} {
    if {![file exists $path]} {
        error "crossings: no such file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set sections [list [dict create kind top name {} keys {} types {}]]
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $text -> name]} {
            lappend sections [dict create kind array name $name keys {} types {}]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $text -> name]} {
            lappend sections [dict create kind table name $name keys {} types {}]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $text -> key rest]} {
            error "crossings: $where: cannot read '$text'"
        }
        lassign [scan_value $rest 0 $where] value next type
        set tail [string trim [string range $rest $next end]]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            error "crossings: $where: cannot read '$tail' after the value of $key"
        }
        set section [lindex $sections end]
        if {[dict exists $section keys $key]} {
            error "crossings: $where: $key is given twice"
        }
        dict set section keys $key $value
        dict set section types $key $type
        lset sections end $section
    }
    return $sections
}

# one value from index on, as {value next type}; arrays are lists and
# inline tables are dicts
proc crossings::scan_value {text index where} {
    set index [skip_space $text $index]
    set first [string index $text $index]
    switch -- $first {
        \" {
            set rest [string range $text $index end]
            if {![regexp {^"((?:[^"\\]|\\.)*)"} $rest whole body]} {
                error "crossings: $where: unterminated string"
            }
            if {[regexp {\\([^btnfr"\\u]|u(?![0-9A-Fa-f]{4}))} $body]} {
                error "crossings: $where: unknown escape in a string"
            }
            set value [subst -nocommands -novariables $body]
            return [list $value [expr {$index + [string length $whole]}] string]
        }
        ' {
            set end [string first ' $text [expr {$index + 1}]]
            if {$end < 0} {
                error "crossings: $where: unterminated string"
            }
            return [list [string range $text $index+1 $end-1] [expr {$end + 1}] string]
        }
        \[ {
            set items {}
            set index [skip_space $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\]"} {
                if {$index >= [string length $text]} {
                    error "crossings: $where: array does not end on its line"
                }
                lassign [scan_value $text $index $where] item index
                lappend items $item
                set index [skip_space $text $index]
                if {[string index $text $index] eq ","} {
                    set index [skip_space $text [expr {$index + 1}]]
                } elseif {[string index $text $index] ne "\]"} {
                    error "crossings: $where: array does not end on its line"
                }
            }
            return [list $items [expr {$index + 1}] array]
        }
        \{ {
            set table {}
            set index [skip_space $text [expr {$index + 1}]]
            while {[string index $text $index] ne "\}"} {
                set rest [string range $text $index end]
                if {![regexp {^([A-Za-z0-9_-]+)\s*=} $rest whole key]} {
                    error "crossings: $where: cannot read the inline table"
                }
                lassign [scan_value $text [expr {$index + [string length $whole]}] $where] item index
                dict set table $key $item
                set index [skip_space $text $index]
                if {[string index $text $index] eq ","} {
                    set index [skip_space $text [expr {$index + 1}]]
                } elseif {[string index $text $index] ne "\}"} {
                    error "crossings: $where: inline table does not end on its line"
                }
            }
            return [list $table [expr {$index + 1}] table]
        }
    }
    set rest [string range $text $index end]
    if {[regexp {^(true|false)\M} $rest word]} {
        return [list [expr {$word eq "true"}] [expr {$index + [string length $word]}] boolean]
    }
    if {[regexp {^[+-]?[0-9][0-9_]*(\.[0-9_]+)?([eE][+-]?[0-9]+)?(?![0-9A-Za-z:.-])} $rest word]} {
        return [list [string map {_ {} + {}} $word] [expr {$index + [string length $word]}] number]
    }
    error "crossings: $where: cannot read the value '[string trim $rest]'"
}

proc crossings::skip_space {text index} {
    while {[string is space -strict [string index $text $index]]} {
        incr index
    }
    return $index
}

# configuration

# benches, corners and rows of a configuration, the files that it includes
# first, with paths taken from the project's root
proc crossings::load_config {path {root .}} {
    set config [dict create benches {} corners {} rows {} files {}]
    return [load_file $config $path $root]
}

proc crossings::load_file {config file root} {
    if {$file in [dict get $config files]} {
        error "crossings: $file is included twice"
    }
    dict lappend config files $file
    set sections [read_toml [file join $root $file]]

    set top [lindex $sections 0]
    if {[dict exists $top keys include]} {
        if {[dict get $top types include] eq "string"} {
            set includes [list [dict get $top keys include]]
        } else {
            set includes [need $top include array $file]
        }
        foreach include $includes {
            set config [load_file $config $include $root]
        }
    }

    foreach section [lrange $sections 1 end] {
        switch -- [dict get $section kind]/[dict get $section name] {
            array/bench {
                set name [need $section name string $file]
                if {[dict exists $config benches $name]} {
                    error "crossings: $file: bench $name is given twice"
                }
                set kind [expr {[dict exists $section keys command] ? "command" : "deck"}]
                dict set config benches $name [dict create kind $kind]
            }
            array/corner {
                set name [need $section name string $file]
                set corner {}
                foreach key {process vdd temp} type {string number number} {
                    dict set corner $key [need $section $key $type $file]
                }
                foreach key {res cap} {
                    dict set corner $key [need $section $key string $file typical]
                }
                dict set config corners $name $corner
            }
            array/spec {
                set row [spec_row $section $file]
                if {[dict exists $config rows [dict get $row name]]} {
                    error "crossings: $file: spec [dict get $row name] is given twice"
                }
                dict set config rows [dict get $row name] $row
            }
        }
    }
    return $config
}

proc crossings::spec_row {section file} {
    set name [need $section name string $file]
    set figure [need $section figure string $file]
    if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> bench value]} {
        error "crossings: $file: spec $name has the figure '$figure', not BENCH.NAME"
    }
    return [dict create name $name bench $bench figure $value \
        unit [need $section unit string $file {}] \
        min [need $section min number $file {}] \
        max [need $section max number $file {}] \
        samples [need $section samples number $file 0] \
        statistic [need $section statistic string $file {}] \
        stretch [need $section stretch boolean $file 0] \
        corners [need $section corners array $file {}] \
        reason [need $section reason string $file {}] \
        crossing [dict exists $section keys at]]
}

# a key of a section, of the given toml type; without a default the key
# must be there
proc crossings::need {section key type file args} {
    if {![dict exists $section keys $key]} {
        if {[llength $args]} {
            return [lindex $args 0]
        }
        error "crossings: $file: a \[\[[dict get $section name]\]\] entry has no $key"
    }
    if {[dict get $section types $key] ne $type} {
        error "crossings: $file: $key of a \[\[[dict get $section name]\]\] entry is not a $type"
    }
    return [dict get $section keys $key]
}

# limit of a row in words, with its unit
proc crossings::limit_text {row} {
    set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        set text "$low to $high$unit"
    } elseif {$low ne ""} {
        set text "at least $low$unit"
    } elseif {$high ne ""} {
        set text "at most $high$unit"
    } else {
        set text "no limit"
    }
    if {[dict get $row statistic] ne ""} {
        set text "[dict get $row statistic] $text"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# crossings and runs

# NAME:CORNER:SETTING... with each setting a single NAME=VALUE, since commas
# would make a sweep
proc crossings::parse_crossing {text corners} {
    set parts [split $text :]
    lassign $parts name corner
    if {![regexp {^[A-Za-z0-9_]+$} $name] || $corner eq ""} {
        error "crossings: '$text' is not NAME:CORNER:SETTING..."
    }
    if {![dict exists $corners $corner]} {
        error "crossings: $name: no corner $corner"
    }
    set settings {}
    foreach setting [lrange $parts 2 end] {
        if {![regexp {^(vdd|temp)=([-+]?[0-9.]+)$} $setting -> key value]
                || ![string is double -strict $value]} {
            error "crossings: $name: '$setting' is not vdd=VALUE or temp=VALUE"
        }
        dict set settings $key $value
    }
    set conditions [dict merge [dict get $corners $corner] $settings]
    return [dict create name $name corner $corner settings $settings conditions $conditions]
}

proc crossings::options {crossing} {
    set words [list --corner [dict get $crossing corner]]
    dict for {key value} [dict get $crossing settings] {
        lappend words --at $key=$value
    }
    return $words
}

proc crossings::benches {config} {
    set names {}
    dict for {name bench} [dict get $config benches] {
        if {![string match lock* $name]} {
            lappend names $name
        }
    }
    return $names
}

# one line for each run: the bench's kind, the crossing, the bench and the
# signoff command
proc crossings::run_list {config config_path folder crossings} {
    set lines {}
    foreach text $crossings {
        set crossing [parse_crossing $text [dict get $config corners]]
        set name [dict get $crossing name]
        foreach bench [benches $config] {
            set command [list signoff sim $config_path $bench {*}[options $crossing] \
                --samples 0 -j 1 --out [file join $folder $name $bench]]
            lappend lines [join [list [dict get $config benches $bench kind] $name $bench {*}$command]]
        }
    }
    return $lines
}

# run results

proc crossings::read_values {path} {
    if {![file exists $path]} {
        error "crossings: no such file $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "crossings: $path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "crossings: $path:$number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "crossings: $path:$number: value of $row is not a number: '$value'"
        }
        dict lappend values $row [list $value $where]
    }
    return $values
}

# The log holds the command on its first line, what signoff sim printed, and
# "exit N" on its last line. A log without that last line is of a run that
# was stopped.
proc crossings::read_log {path bench} {
    if {![file exists $path]} {
        error "crossings: no such file $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set command [lindex $lines 0]
    if {![string match "signoff sim *" $command]} {
        error "crossings: $path: the first line is not a signoff sim command"
    }
    set log [dict create command $command exit {} rows {} figures {} fault {} last {}]
    if {[regexp {^exit ([0-9]+)$} [lindex $lines end] -> code]} {
        dict set log exit $code
        set lines [lrange $lines 1 end-1]
    } else {
        set lines [lrange $lines 1 end]
    }
    foreach line $lines {
        if {[string trim $line] ne ""} {
            dict set log last [string trim $line]
        }
        if {[regexp {^row ([A-Za-z0-9_]+), ([a-z ]+): (.*)$} $line -> row status text]} {
            regsub { on the schematic$} $status {} status
            if {$status ni $crossings::statuses} {
                error "crossings: $path: unknown status '$status' of row $row"
            }
            dict set log rows $row [list $status $text]
        } elseif {[regexp "^[string map {. \\.} $bench] \[^:\]+: (.*)$" $line -> text]} {
            # signoff names the first 30 figures of a bench and counts the rest
            regsub { and [0-9]+ more$} $text {} text
            set figures {}
            foreach part [split $text ,] {
                if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $part -> figure value]} {
                    set figures {}
                    dict set log fault $text
                    break
                }
                dict set figures $figure $value
            }
            dict set log figures [dict merge [dict get $log figures] $figures]
        }
    }
    return $log
}

# every row of the crossing benches at one crossing, as row -> {state value
# note}, where state is met, missed, measured, failed, outside or unjudged
proc crossings::collect {config folder crossing} {
    set results {}
    foreach bench [benches $config] {
        set base [file join $folder $crossing $bench]
        set log {}
        set values {}
        set trouble {}
        if {[catch {read_log $base.log $bench} log]} {
            set trouble $log
            set log {}
        } elseif {[dict get $log exit] eq ""} {
            set trouble "the run was stopped before it ended"
        } elseif {[dict get $log exit] ni {0 1}} {
            set trouble "signoff sim exited with [dict get $log exit]: [dict get $log last]"
        } elseif {[catch {read_values [file join $base spec values.csv]} values]} {
            if {[dict get $log last] eq ""} {
                set trouble "$values, and signoff sim printed nothing"
            } else {
                set trouble "$values, and the log ends with '[dict get $log last]'"
            }
            set values {}
        } elseif {[dict get $log fault] ne ""} {
            set trouble [dict get $log fault]
        }

        dict for {name row} [dict get $config rows] {
            if {[dict get $row bench] eq $bench} {
                dict set results $name [judged $row $log $values $trouble]
            }
        }
    }
    return $results
}

# a figure without mismatch beside a sampled row's limit, which every sample
# must hold
proc crossings::outside {row value} {
    set low [dict get $row min]
    set high [dict get $row max]
    return [expr {($low ne "" && $value < $low) || ($high ne "" && $value > $high)}]
}

proc crossings::judged {row log values trouble} {
    set name [dict get $row name]
    set figure [dict get $row figure]
    if {$trouble ne ""} {
        return [list failed {} $trouble]
    }

    if {[dict get $row samples]} {
        if {![dict exists $log figures $figure]} {
            return [list failed {} "$figure was not printed"]
        }
        set value [dict get $log figures $figure]
        if {![string is double -strict $value]} {
            return [list failed {} "$figure was printed as '$value'"]
        }
        if {[dict get $row statistic] eq "" && [outside $row $value]} {
            return [list outside $value ""]
        }
        return [list unjudged $value ""]
    }

    if {![dict exists $log rows $name]} {
        return [list failed {} "signoff sim printed no line for the row $name"]
    }
    lassign [dict get $log rows $name] status text
    if {$status eq "not measured"} {
        return [list failed {} $text]
    }
    if {![dict exists $values $name]} {
        return [list failed {} "the row $name is $status in the log but has no value in values.csv"]
    }
    set numbers [lsort -real [lmap pair [dict get $values $name] {lindex $pair 0}]]
    if {[llength $numbers] == 1} {
        return [list $status [lindex $numbers 0] ""]
    }
    return [list $status [list [lindex $numbers 0] [lindex $numbers end]] ""]
}

# the table

proc crossings::number {value} {
    return [join [lmap one $value {format %.5g $one}] " to "]
}

proc crossings::cell {result stretch} {
    lassign $result state value
    switch -- $state {
        met - measured - unjudged {
            return [number $value]
        }
        missed {
            return "**[number $value] missed**[expr {$stretch ? { (stretch)} : {}}]"
        }
        outside {
            return "**[number $value] outside**"
        }
        failed {
            return "**failed**"
        }
    }
    error "crossings: unknown state $state"
}

proc crossings::heading {crossing} {
    set conditions [dict get $crossing conditions]
    return [format "%s, %s V, %g C" [dict get $conditions process] \
        [dict get $conditions vdd] [dict get $conditions temp]]
}

proc crossings::rst_table {title widths rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row $rows {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

# doc/crossings.rst from every crossing's runs; returns the number of
# cells that missed a limit or failed
proc crossings::write_table {config folder crossings output made} {
    set parsed [lmap text $crossings {parse_crossing $text [dict get $config corners]}]
    set benches [benches $config]
    set results {}
    foreach crossing $parsed {
        dict set results [dict get $crossing name] [collect $config $folder [dict get $crossing name]]
    }

    set judged {}
    set sampled {}
    set whole_loop {}
    set benchless {}
    dict for {name row} [dict get $config rows] {
        if {![dict exists $config benches [dict get $row bench]]} {
            lappend benchless $name
        } elseif {[dict get $row bench] ni $benches} {
            lappend whole_loop $name
        } elseif {[dict get $row samples]} {
            lappend sampled $name
        } else {
            lappend judged $name
        }
    }

    set crossing_rows [list [list Crossing Process Supply Temperature "Resistors, capacitors" Options]]
    foreach crossing $parsed {
        set conditions [dict get $crossing conditions]
        lappend crossing_rows [list [dict get $crossing name] [dict get $conditions process] \
            "[dict get $conditions vdd] V" "[format %g [dict get $conditions temp]] C" \
            "[dict get $conditions res], [dict get $conditions cap]" "``[options $crossing]``"]
    }

    set header [list Row Limit {*}[lmap crossing $parsed {heading $crossing}]]
    set widths [join [list 18 14 {*}[lrepeat [llength $parsed] 9]]]
    set bad 0
    set notes {}
    set judged_rows [list $header]
    set sampled_rows [list $header]
    foreach group {judged sampled} {
        foreach name [set $group] {
            set row [dict get $config rows $name]
            set line [list "``$name`` (``[dict get $row bench].[dict get $row figure]``)" [limit_text $row]]
            foreach crossing $parsed {
                set result [dict get $results [dict get $crossing name] $name]
                lappend line [cell $result [dict get $row stretch]]
                lassign $result state value note
                if {$state eq "failed"} {
                    incr bad
                    set where "[dict get $crossing name], [dict get $row bench]"
                    if {![dict exists $notes $where] || $note ni [dict get $notes $where]} {
                        dict lappend notes $where $note
                    }
                } elseif {$state eq "outside" || ($state eq "missed" && ![dict get $row stretch])} {
                    incr bad
                }
            }
            lappend ${group}_rows $line
        }
    }

    set text {}
    lappend text ".. Generated by scripts/crossings.tcl (make crossings) from the runs under" \
        "   build/crossings. Edit the generator, not this file." ""
    lappend text "Supply and temperature crossings" [string repeat = 32] ""
    lappend text [wrap "Before the corners count as closed, every bench whose rows are judged\
        at the locked corners runs once more at the crossings below, which move a locked\
        corner's supply or temperature to the other end of the specification's range\
        (1.08 to 1.32 V, -20 to 85 C). The runs are made outside CI on the netlists that the\
        configuration names, as CI's are (an extracted layout where it gives one, schematics\
        elsewhere), without mismatch samples, and are not part of the sign-off."] ""
    lappend text [rst_table Crossings "14 8 8 10 12 30" $crossing_rows] ""
    lappend text "Results" [string repeat - 7] ""
    lappend text [wrap "Each cell holds the figure that signoff sim printed for the row at that\
        crossing. A figure outside its limit is marked missed in bold, and a run that gave no\
        figure is marked failed, with its cause listed below the table."] ""
    lappend text [rst_table "Rows at the crossings" $widths $judged_rows] ""
    if {[llength $sampled]} {
        lappend text [wrap "The rows below are judged over mismatch samples, which were left out\
            (--samples 0). Their benches ran once without mismatch, so no row judges these\
            figures. A figure outside the limit that every sample must hold is marked outside\
            in bold, and a statistic's limit is shown for reference only."] ""
        lappend text [rst_table "Sampled rows, figures without mismatch" $widths $sampled_rows] ""
    }
    if {[dict size $notes]} {
        lappend text "Failed runs" [string repeat - 11] ""
        foreach crossing $parsed {
            foreach bench $benches {
                set where "[dict get $crossing name], $bench"
                if {[dict exists $notes $where]} {
                    lappend text [wrap "- $where: [rst_escape [join [dict get $notes $where] {; }]]" "  "]
                }
            }
        }
        lappend text ""
    } else {
        lappend text [wrap "Every run gave its figures."] ""
    }
    set fewer [fewer_corners $config [concat $judged $sampled]]
    if {[llength $fewer]} {
        lappend text [wrap "These rows are judged at fewer corners than the others, each at\
            its corners' own supply and temperature: [join $fewer {; }]. Their figures\
            at the crossings are a record of how far they hold beyond those conditions, and a\
            figure outside the limit is still marked missed and counted."] ""
    }
    if {[llength $whole_loop]} {
        lappend text [wrap "The benches whose names begin with lock are the whole loop and were\
            not run at the crossings, so these rows are not in the table:\
            [join $whole_loop {, }]."] ""
    }
    if {[llength $benchless]} {
        lappend text [wrap "These rows have no bench in the configuration yet and are not in\
            the table either: [join $benchless {, }]."] ""
    }
    lappend text "Run" [string repeat - 3] ""
    lappend text [wrap $made] ""

    set handle [open $output w]
    puts -nonewline $handle [join $text \n]
    close $handle
    return $bad
}

# rows among names that name fewer corners than the configuration has and no
# supply or temperature of their own, each as "name at corners (reason)"
proc crossings::fewer_corners {config names} {
    set all [dict keys [dict get $config corners]]
    set found {}
    foreach name $names {
        set row [dict get $config rows $name]
        set corners [dict get $row corners]
        if {![llength $corners] || [dict get $row crossing]} {
            continue
        }
        set missing 0
        foreach corner $all {
            if {$corner ni $corners} {
                set missing 1
            }
        }
        if {!$missing} {
            continue
        }
        set entry "``$name`` at [join $corners {, }]"
        if {[dict get $row reason] ne ""} {
            append entry " ([rst_escape [dict get $row reason]])"
        }
        lappend found $entry
    }
    return $found
}

proc crossings::rst_escape {text} {
    set text [string map {* \\* ` \\` | \\|} $text]
    regsub -all {_(?=[\s.,;:)]|$)} $text {\\_} text
    return $text
}

# paragraph wrapped at 100 columns
proc crossings::wrap {text {indent ""}} {
    set words [regexp -all -inline {\S+} $text]
    set lines {}
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line "$indent$word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc crossings::main {arguments} {
    set arguments [lassign $arguments action]
    switch -- $action {
        runs {
            set crossings [lassign $arguments config_path folder]
            set config [load_config $config_path]
            puts [join [run_list $config $config_path $folder $crossings] \n]
        }
        table {
            set crossings [lassign $arguments config_path folder output]
            set config [load_config $config_path]
            set stamp [file join $folder started]
            if {![file exists $stamp]} {
                error "crossings: no such file $stamp"
            }
            set handle [open $stamp r]
            set started [string trim [read $handle]]
            close $handle
            set made "The table was made by ``make crossings``, started on $started. For\
                every bench and crossing it ran ``signoff sim $config_path BENCH OPTIONS\
                --samples 0 -j 1 --out $folder/CROSSING/BENCH``, with the options of the table\
                of crossings, and then ``tclsh scripts/crossings.tcl table``."
            set bad [write_table $config $folder $crossings $output $made]
            puts "crossings: $output written, $bad cells missed or failed"
            return [expr {$bad > 0}]
        }
        default {
            error "crossings: usage: crossings.tcl runs CONFIG FOLDER CROSSING... |\
                table CONFIG FOLDER OUTPUT CROSSING..."
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} result]} {
        puts stderr $result
        exit 2
    }
    exit $result
}
