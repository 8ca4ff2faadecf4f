# tclsh rtl/cells_spice.tcl CELLS.v OUT.spice: the gate netlist as a subcircuit of the kit's cells

namespace eval cells {
    variable library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    variable supplies {VPWR vddd VPB vddd VGND vssd VNB vssd}
}

proc cells::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# pin order of every subcircuit in a SPICE library
proc cells::pin_order {text} {
    set pins [dict create]
    foreach {line name list} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
        dict set pins $name [string trim $list]
    }
    return $pins
}

# d1[0] and \d1[0] become d1_0
proc cells::net {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    if {[regexp {['{}]} $name]} {
        error "net '$name' is a constant or a concatenation"
    }
    regsub -all {\[(\d+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# SPICE text of the first module of a Yosys netlist with no assign, power pins on vddd and vssd
proc cells::spice {verilog pins {name {}}} {
    variable supplies
    regsub -all {/\*.*?\*/} $verilog {} verilog
    regsub -all -line {//.*$} $verilog {} verilog
    if {[regexp {\massign\M} $verilog]} {
        error "the netlist has assign statements"
    }
    if {![regexp {\mmodule\s+(\S+)\s*\(([^;]*)\)\s*;(.*?)\mendmodule\M} $verilog -> module ports body]} {
        error "no module in the netlist"
    }
    if {$name eq ""} {
        set name $module
    }
    set ports [lmap port [split $ports ,] {net $port}]
    set lines [list ".subckt $name [join $ports] vddd vssd"]

    set count 0
    foreach {match cell instance connections} [regexp -all -inline \
            {(\S+)\s+(\S+)\s*\(\s*(\.[^;]*)\)\s*;} $body] {
        if {![dict exists $pins $cell]} {
            error "cell $cell is not in the kit's library"
        }
        set nets [dict create]
        foreach {match pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $connections] {
            if {$pin ni [dict get $pins $cell]} {
                error "$cell has no pin $pin"
            }
            dict set nets $pin [net $net]
        }
        set instance [net $instance]
        set line "x$instance"
        foreach pin [dict get $pins $cell] {
            if {[dict exists $supplies $pin]} {
                append line " " [dict get $supplies $pin]
            } elseif {[dict exists $nets $pin]} {
                append line " " [dict get $nets $pin]
            } else {
                # an unused output, such as the other side of a tie cell
                append line " ${instance}_$pin"
            }
        }
        lappend lines "$line $cell"
        incr count
    }
    if {$count == 0} {
        error "the module has no cell instances"
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh rtl/cells_spice.tcl CELLS.v OUT.spice"
        exit 1
    }
    lassign $argv input output
    if {[catch {
        set text [cells::spice [cells::slurp $input] [cells::pin_order [cells::slurp $cells::library]] rsd_logic_cells]
    } message]} {
        puts stderr "cells_spice: $message"
        exit 1
    }
    set handle [open $output w]
    puts $handle "* rsd_logic as kit cells, from $input"
    puts $handle $text
    close $handle
}
