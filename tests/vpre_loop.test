package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts vpre_loop.tcl]

set netlist {* header
.subckt bias vdd vss en vpre
XMfollow drive_g follow_g vpre vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4
XMdrive_bias drive_g pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4
XMdrive vpre drive_g vdd vdd sg13_lv_pmos w=60u
+ l=0.13u ng=12 m=1
XCdrive_g drive_g vss cparasitic C=10f
.ends
}

test vpre_loop-1 {open copy moves the drive gate alone to drive_in} -body {
    vpre_loop::open_subckt $netlist
} -result {.subckt vpre_open vdd vss en vpre drive_in drive_g
XMfollow drive_g follow_g vpre vss sg13_lv_nmos w=10u l=0.5u ng=2 m=4
XMdrive_bias drive_g pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4
XMdrive vpre drive_in vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12 m=1
XCdrive_g drive_g vss cparasitic C=10f
.ends}

test vpre_loop-2 {a bias without the drive transistor fails} -body {
    vpre_loop::open_subckt ".subckt bias vdd vss vpre\nXMfollow drive_g follow_g vpre vss sg13_lv_nmos\n.ends\n"
} -returnCodes error -match glob -result {*drive transistor not found in bias*}

test vpre_loop-3 {a drive transistor gated from another net fails} -body {
    vpre_loop::open_subckt ".subckt bias vdd vss vpre\nXMdrive vpre pbias vdd vdd sg13_lv_pmos w=60u\n.ends\n"
} -returnCodes error -match glob -result {*is 'pbias', not drive_g*}

test vpre_loop-4 {a netlist cut off inside bias fails} -body {
    vpre_loop::open_subckt ".subckt bias vdd vss vpre\nXMdrive vpre drive_g vdd vdd sg13_lv_pmos w=60u\n"
} -returnCodes error -match glob -result {*no complete .subckt bias*}

cleanupTests
