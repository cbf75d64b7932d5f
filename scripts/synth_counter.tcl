source [file join [file dirname [info script]] spice_netlist.tcl]

set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]
set build build/counter
file mkdir $build build/netlist

# synthesis
yosys read_liberty -lib $liberty
yosys read_slang rtl/counter.sv
yosys hierarchy -check -top counter
yosys synth -top counter -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert
yosys tee -q -o $build/stat.txt stat -liberty $liberty
yosys write_verilog -noattr $build/counter.v
yosys write_json $build/counter.json

# spice of kit cells
set header [list \
    "* counter, generated from rtl/counter.sv by Yosys through scripts/synth_counter.tcl" \
    "* sg13g2_stdcell cells by name, mapped with the typical liberty"]
set netlist [spice_netlist::write $build/counter.json counter \
    {vdd vss en clk ref fb start} \
    [spice_netlist::kit_ports [file join $kit spice sg13g2_stdcell.spice]] \
    {VDD vdd VSS vss} $header]
set handle [open build/netlist/counter.spice w]
puts -nonewline $handle $netlist
close $handle
