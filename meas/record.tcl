source [file join [file dirname [info script]] rsd.tcl]
source [file join [file dirname [info script]] sndr.tcl]

namespace eval record {
    namespace export read_setup read_table codes
}

# key value lines written by the deck
proc record::read_setup {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set setup [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: unreadable setup line '$line'"
        }
        dict set setup {*}$line
    }
    foreach key {period first_sample samples signal_bin vdda vddd} {
        if {![dict exists $setup $key]} {
            error "$path: no '$key' line"
        }
    }
    return $setup
}

# wrdata table with one header line of vector names and one time column
proc record::read_table {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "$path: no data rows"
    }
    set names {}
    foreach name [lindex $lines 0] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} name
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        error "$path: first column is '[lindex $names 0]', expected time"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path line $number: [llength $line] values for [llength $names] columns"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    return [dict create names $names rows $rows]
}

# row of the table nearest to time t; the grid must hold a row within 1% of a period
proc record::row_at {table t period} {
    set best -1
    set distance Inf
    set index 0
    foreach row [dict get $table rows] {
        set here [expr {abs([lindex $row 0] - $t)}]
        if {$here < $distance} {
            set distance $here
            set best $index
        }
        incr index
    }
    if {$distance > 0.01 * $period} {
        error "no recorded row near t = $t s: the record is truncated or on another grid"
    }
    lindex [dict get $table rows] $best
}

proc record::bits {table row prefix count threshold} {
    set names [dict get $table names]
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set column [lsearch -exact $names $prefix$i]
        if {$column < 0} {
            error "the record has no column $prefix$i"
        }
        lappend bits [expr {[lindex $row $column] > $threshold ? 1 : 0}]
    }
    return $bits
}

# corrected codes from the raw decisions, and the codes the bus carried
proc record::codes {setup table} {
    set period [dict get $setup period]
    set first [dict get $setup first_sample]
    set analog [expr {[dict get $setup vdda] / 2.0}]
    set digital [expr {[dict get $setup vddd] / 2.0}]
    set corrected {}
    set bus {}
    for {set n 0} {$n < [dict get $setup samples]} {incr n} {
        set sampled [expr {$first + $n * $period}]

        # each stage read a quarter period after it decided
        set d1 [bits $table [row_at $table [expr {$sampled + 0.75 * $period}] $period] d1_ 6 $analog]
        set d2 [bits $table [row_at $table [expr {$sampled + 1.25 * $period}] $period] d2_ 6 $analog]
        set d3 [bits $table [row_at $table [expr {$sampled + 1.75 * $period}] $period] d3_ 15 $analog]
        lappend corrected [rsd::code $d1 $d2 $d3]

        # the bus changes on the third rise after sampling
        set word [bits $table [row_at $table [expr {$sampled + 3.25 * $period}] $period] dout 10 $digital]
        set value 0
        foreach bit [lreverse $word] {
            set value [expr {2 * $value + $bit}]
        }
        lappend bus $value
    }
    return [list $corrected $bus]
}
