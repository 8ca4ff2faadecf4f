# yosys -c rtl/synth.tcl: rsd_logic onto the typical sky130_fd_sc_hd cells, as build/logic/rsd_logic_cells.v
yosys -import

set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

# abc otherwise picks lpflow cells, which the flow's platform does not place
set handle [open [file join $::env(FLOW_HOME) platforms sky130hd config.mk] r]
set config [read $handle]
close $handle
if {![regexp {DONT_USE_CELLS\s*\+?=((?:[^\n]*\\\n)*[^\n]*)} $config -> list]} {
    error "no DONT_USE_CELLS in the platform's config.mk"
}
set dont_use {}
foreach cell [regexp -all -inline {sky130_fd_sc_hd__\w+} $list] {
    lappend dont_use -dont_use $cell
}

read_verilog -sv rtl/rsd_logic.sv
synth -top rsd_logic -flatten
dfflibmap -liberty $library
abc -liberty $library {*}$dont_use

# one tie cell for each constant bit and one net for each port bit, so that the netlist has no assign
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
tee -o build/logic/rsd_logic_cells.stat stat -liberty $library
write_verilog -noattr -noexpr build/logic/rsd_logic_cells.v
