# The extraction gives one device for every finger, which made the loop's
# runs about 40% slower. Fingers of one device that share all four nets and
# l are merged into one instance with their widths, finger count and
# junction areas summed, as the kit's models expect of an extractor, and
# every capacitor is kept. The subcircuit takes the schematic's name and
# port order.

namespace eval pex_merge {
    namespace export merge
    variable scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
}

proc pex_merge::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> mantissa unit]} {
        error "pex_merge: not a number '$text'"
    }
    return [expr {$mantissa * [dict get $scales [string tolower $unit]]}]
}

# node names safe for ngspice: characters other than letters, digits and _
# become _
proc pex_merge::node {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

proc pex_merge::merge {text cell ports} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set head {}
    set kept {}
    set groups [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} continue
        set first [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt"} {
                set extracted [lrange $fields 2 end]
                if {[lsort $extracted] ne [lsort $ports]} {
                    error "pex_merge: extracted ports {$extracted}, schematic ports {$ports}"
                }
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            set lines [list "* $cell, extracted by Magic from build/layout/$cell.gds, fingers merged by scripts/pex_merge.tcl" \
                ".subckt $cell [join $ports]"]
            set connected $ports
            dict for {key sums} $groups {
                lappend connected {*}[lrange $key 0 3]
            }
            foreach entry $kept {
                if {[lindex $entry 0] eq "x"} {
                    lappend connected {*}[lindex $entry 2]
                }
            }
            set kept [bodies $kept [lsort -unique $connected]]
            set index 0
            dict for {key sums} $groups {
                lassign $key drain gate source bulk model length
                dict with sums {
                    lappend lines [format "XM%d %s %s %s %s %s w=%.6g l=%s ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g pre_layout=0" \
                        $index $drain $gate $source $bulk $model $w $length $ng $ad $as $pd $ps]
                }
                incr index
            }
            foreach entry $kept {
                lassign $entry kind name nets rest
                lappend lines [join [concat $name $nets $rest]]
            }
            return [join [concat $lines .ends] \n]\n
        }
        set nodes {}
        set model [lindex $fields 5]
        if {[string index $first 0] eq "x" && [string match sg13_lv_?mos $model]} {
            foreach net [lrange $fields 1 4] {
                lappend nodes [node $net]
            }
            lassign $nodes drain gate source bulk
            set values [dict create ad 0 as 0 pd 0 ps 0]
            foreach pair [lrange $fields 6 end] {
                lassign [split $pair =] name value
                dict set values [string tolower $name] $value
            }
            foreach name {w l} {
                if {![dict exists $values $name]} {
                    error "pex_merge: no $name in '$line'"
                }
            }
            set ad [number [dict get $values ad]]
            set as [number [dict get $values as]]
            set pd [number [dict get $values pd]]
            set ps [number [dict get $values ps]]
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
            }
            set key [list $drain $gate $source $bulk $model [dict get $values l]]
            if {![dict exists $groups $key]} {
                dict set groups $key {w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0}
            }
            set sums [dict get $groups $key]
            dict incr sums ng
            foreach {name value} [list w [number [dict get $values w]] ad $ad as $as pd $pd ps $ps] {
                dict set sums $name [expr {[dict get $sums $name] + $value}]
            }
            dict set groups $key $sums
        } elseif {[string index $first 0] in {x c}} {
            # the nets run up to the model name, or to the value of a capacitor
            set last [expr {[string index $first 0] eq "c" ? 2 : [lsearch -regexp $fields {=}] - 2}]
            if {$last < 2} {
                error "pex_merge: no nets in '$line'"
            }
            set device [list [lindex $fields 0]]
            foreach net [lrange $fields 1 $last] {
                lappend device [node $net]
            }
            lappend kept [list [string index $first 0] [lindex $device 0] [lrange $device 1 end] \
                [lrange $fields [expr {$last + 1}] end]]
        } else {
            error "pex_merge: unknown line '$line'"
        }
    }
    error "pex_merge: no complete .subckt in the extraction"
}

# Magic gives a resistor's body a net of its own that only capacitors reach,
# which leaves the operating point singular. Each capacitor of such a net is
# split in halves onto the two ends of the resistor that it couples to.
proc pex_merge::bodies {kept connected} {
    set floating {}
    foreach entry $kept {
        lassign $entry kind name nets
        if {$kind ne "c"} continue
        foreach net $nets {
            if {$net ni $connected && $net ni $floating} {
                lappend floating $net
            }
        }
    }
    foreach body $floating {
        set neighbours {}
        foreach entry $kept {
            lassign $entry kind name nets
            if {$kind eq "c" && $body in $nets} {
                lappend neighbours {*}[lsearch -all -inline -not -exact $nets $body]
            }
        }
        set ends {}
        foreach entry $kept {
            lassign $entry kind name nets rest
            set model [lindex $rest 0]
            if {$kind eq "x" && $model in {rppd rhigh rsil} && [lindex $nets 0] in $neighbours && [lindex $nets 1] in $neighbours} {
                set ends [lrange $nets 0 1]
                break
            }
        }
        if {![llength $ends]} {
            error "pex_merge: net $body is reached only by capacitors and lies on no resistor"
        }
        set split {}
        foreach entry $kept {
            lassign $entry kind name nets rest
            if {$kind ne "c" || $body ni $nets} {
                lappend split $entry
                continue
            }
            set other [lindex [lsearch -all -inline -not -exact $nets $body] 0]
            set half [expr {[number [lindex $rest 0]] / 2.0}]
            foreach end $ends suffix {a b} {
                if {$end ne $other} {
                    lappend split [list c $name$suffix [list $end $other] [list [format %.6g $half]]]
                }
            }
        }
        set kept $split
    }
    return $kept
}

# ports of the schematic's .subckt cell
proc pex_merge::ports {text cell} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "pex_merge: no .subckt $cell in the schematic"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv cell extraction schematic output
    if {[catch {
        set handle [open $extraction r]
        set text [read $handle]
        close $handle
        set handle [open $schematic r]
        set ports [pex_merge::ports [read $handle] $cell]
        close $handle
        set merged [pex_merge::merge $text $cell $ports]
        set handle [open $output w]
        puts -nonewline $handle $merged
        close $handle
    } message]} {
        puts stderr $message
        exit 1
    }
}
