package require json

namespace eval spice_netlist {
    namespace export kit_ports write
}

# port order of every subcircuit in a spice library, continuation lines joined
proc spice_netlist::kit_ports {path} {
    if {![file exists $path]} {
        error "spice_netlist: no such file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set ports [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt"} {
            set pins {}
            foreach field [lrange $fields 2 end] {
                if {[string match *=* $field]} break
                lappend pins $field
            }
            dict set ports [lindex $fields 1] $pins
        }
    }
    if {![dict size $ports]} {
        error "spice_netlist: $path holds no subcircuit"
    }
    return $ports
}

proc spice_netlist::net_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return [string trim $name _]
}

# yosys json of a flat mapped module to a spice subcircuit. supplies maps the
# kit's power pins to supply nets, which ports may list beside the module's own.
proc spice_netlist::write {json_path top ports kit supplies header} {
    set handle [open $json_path r]
    set design [json::json2dict [read $handle]]
    close $handle
    if {![dict exists $design modules $top]} {
        error "spice_netlist: no module $top in $json_path"
    }
    set module [dict get $design modules $top]

    # names of the nets, ports first
    set names [dict create]
    dict for {port info} [dict get $module ports] {
        set bits [dict get $info bits]
        if {[llength $bits] != 1} {
            error "spice_netlist: port $port is [llength $bits] bits wide"
        }
        dict set names [lindex $bits 0] $port
    }
    foreach port $ports {
        if {![dict exists [dict get $module ports] $port] && $port ni [dict values $supplies]} {
            error "spice_netlist: $top has no port $port"
        }
    }
    foreach port [dict keys [dict get $module ports]] {
        if {$port ni $ports} {
            error "spice_netlist: port $port of $top is not in the port list"
        }
    }
    dict for {net info} [dict get $module netnames] {
        if {[dict exists $info hide_name] && [dict get $info hide_name]} continue
        set bits [dict get $info bits]
        set index 0
        foreach bit $bits {
            if {[string is integer -strict $bit] && $bit >= 2 && ![dict exists $names $bit]} {
                if {[llength $bits] == 1} {
                    dict set names $bit [net_name $net]
                } else {
                    dict set names $bit [net_name ${net}_$index]
                }
            }
            incr index
        }
    }

    # instances in a fixed order
    set lines [list {*}$header ".subckt $top [join $ports]"]
    set count 0
    foreach cell [lsort [dict keys [dict get $module cells]]] {
        set info [dict get $module cells $cell]
        set type [dict get $info type]
        if {![dict exists $kit $type]} {
            error "spice_netlist: cell $type is not in the kit"
        }
        set connections [dict get $info connections]
        set nets {}
        foreach pin [dict get $kit $type] {
            if {[dict exists $supplies $pin]} {
                lappend nets [dict get $supplies $pin]
                continue
            }
            if {![dict exists $connections $pin]} {
                error "spice_netlist: $type $cell leaves pin $pin open"
            }
            # yosys numbers nets from 2 and writes constants as "0", "1", "x"
            # or "z", which the json reader turns into plain words
            set bit [lindex [dict get $connections $pin] 0]
            if {![string is integer -strict $bit] || $bit < 2} {
                error "spice_netlist: $type $cell pin $pin is tied to constant $bit"
            }
            if {![dict exists $names $bit]} {
                dict set names $bit n$bit
            }
            lappend nets [dict get $names $bit]
        }
        incr count
        lappend lines "x$count [join $nets] $type"
    }
    lappend lines ".ends $top"
    return [join $lines \n]\n
}
