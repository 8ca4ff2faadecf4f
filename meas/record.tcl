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
    # v(xdut.d1_0) and d1_0 name the same column
    foreach name [lindex $lines 0] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} name
        regsub {^.*\.} $name {} name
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

proc record::value {table row name} {
    set column [lsearch -exact [dict get $table names] $name]
    if {$column < 0} {
        error "the record has no column $name"
    }
    lindex $row $column
}

proc record::bits {table row prefix count threshold} {
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [expr {[value $table $row $prefix$i] > $threshold ? 1 : 0}]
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

# corrected codes, after checking that the bus carried each of them
proc record::checked_codes {setup table} {
    lassign [codes $setup $table] corrected bus
    set errors 0
    foreach code $corrected word $bus {
        if {$word != 4 * $code} {
            incr errors
        }
    }
    if {$errors > 0} {
        error "$errors of [llength $corrected] bus words differ from the corrected codes\
            (corrected $corrected, bus [lmap word $bus {expr {$word / 4.0}}])"
    }
    return $corrected
}

# largest distance of a stage's output common mode from vcm, in volts, where each stage has settled,
# over samples from to last (default the whole record)
proc record::common_mode_error {setup table {from 0} {last end}} {
    set period [dict get $setup period]
    set first [dict get $setup first_sample]
    if {$last eq "end"} {
        set last [expr {[dict get $setup samples] - 1}]
    }
    set worst 0.0
    for {set n $from} {$n <= $last} {incr n} {
        foreach {stage delay} {sha 0.45 res1 0.95 res2 1.45} {
            set t [expr {$first + ($n + $delay) * $period}]
            set row [row_at $table $t $period]
            set positive [value $table $row ${stage}p]
            set negative [value $table $row ${stage}n]
            set error [expr {abs(($positive + $negative) / 2.0 - [value $table $row vcm])}]
            if {$error > $worst} {
                set worst $error
            }
        }
    }
    return $worst
}

# CPU seconds of each transient in an ngspice log
proc record::transient_seconds {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set times [regexp -all -inline -line {^Transient analysis time = ([0-9.eE+-]+)} $text]
    if {[llength $times] == 0} {
        error "$path: no transient analysis time"
    }
    lmap {line seconds} $times {set seconds}
}
