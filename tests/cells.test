package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join $here .. rtl cells_spice.tcl]

set pins {
    sky130_fd_sc_hd__dfrtp_1 {CLK D RESET_B VGND VNB VPB VPWR Q}
    sky130_fd_sc_hd__conb_1 {VGND VNB VPB VPWR HI LO}
}

set netlist {
module top(clk, rst_n, \d[0] , \q[0] , tie);
  input clk;
  input rst_n;
  input \d[0] ;
  output \q[0] ;
  output tie;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .Q(\q[0] ),
    .RESET_B(rst_n),
    .D(\d[0] ),
    .CLK(clk)
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .LO(tie)
  );
endmodule
}

test cells-pin-order {pins follow the kit's subcircuit, supplies on vddd and vssd} -body {
    lrange [split [cells::spice $netlist $pins] \n] 0 1
} -result [list {.subckt top clk rst_n d_0 q_0 tie vddd vssd} \
    {x_1_ clk d_0 rst_n vssd vssd vddd vddd q_0 sky130_fd_sc_hd__dfrtp_1}]

test cells-unused-output {an unconnected output gets a net of its own} -body {
    lindex [split [cells::spice $netlist $pins] \n] 2
} -result {x_2_ vssd vssd vddd vddd _2__HI tie sky130_fd_sc_hd__conb_1}

test cells-kit-library {the kit's flip-flop has the pin order that the tests assume} -body {
    dict get [cells::pin_order [cells::slurp $cells::library]] sky130_fd_sc_hd__dfrtp_1
} -result [dict get $pins sky130_fd_sc_hd__dfrtp_1]

test cells-unknown-cell {a cell that the kit lacks fails} -body {
    cells::spice [string map {conb_1 nokit_1} $netlist] $pins
} -returnCodes error -result {cell sky130_fd_sc_hd__nokit_1 is not in the kit's library}

test cells-unknown-pin {a pin that the cell lacks fails} -body {
    cells::spice [string map {.RESET_B .SET_B} $netlist] $pins
} -returnCodes error -result {sky130_fd_sc_hd__dfrtp_1 has no pin SET_B}

test cells-assign {a netlist with an assign fails} -body {
    cells::spice [string map {endmodule "assign tie = 1'b0;\nendmodule"} $netlist] $pins
} -returnCodes error -result {the netlist has assign statements}

test cells-constant {a constant on a pin fails} -body {
    cells::spice [string map [list ".D(\\d\[0\] )" ".D(1'h0)"] $netlist] $pins
} -returnCodes error -result {net '1'h0' is a constant or a concatenation}

cleanupTests
