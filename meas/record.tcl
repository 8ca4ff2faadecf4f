source [file join [file dirname [info script]] rsd.tcl]
source [file join [file dirname [info script]] sndr.tcl]

namespace eval record {
    namespace export read_setup read_table codes

    # each stage's decisions: bits, thresholds in steps of Vref/8 from bit 0 up, the input and
    # strobe of adc_strobe1.txt or adc_strobe2.txt, and when the record reads them, in periods
    # after sampling (a quarter period after the stage decided)
    variable stages {
        d1 {bits 6 levels {-5 -3 -1 1 3 5} input sha strobe 2 read 0.75}
        d2 {bits 6 levels {-5 -3 -1 1 3 5} input res1 strobe 1 read 1.25}
        d3 {bits 15 levels {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7} input res2 strobe 2 read 1.75}
    }
}

# key value lines written by the deck, each of the keys present
proc record::read_values {path keys} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: unreadable line '$line'"
        }
        dict set values {*}$line
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$path: no '$key' line"
        }
    }
    return $values
}

proc record::read_setup {path} {
    read_values $path {period first_sample samples signal_bin vdda vddd}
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

# one stage's decisions of the sample taken at time sampled
proc record::stage_bits {table stage sampled period threshold} {
    variable stages
    set t [expr {$sampled + [dict get $stages $stage read] * $period}]
    bits $table [row_at $table $t $period] ${stage}_ [dict get $stages $stage bits] $threshold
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

        set words {}
        foreach stage {d1 d2 d3} {
            lappend words [stage_bits $table $stage $sampled $period $analog]
        }
        lappend corrected [rsd::code {*}$words]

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

# inputs and thresholds as a strobe rose, one row a strobe in time order
proc record::read_strobes {path} {
    set table [read_table $path]
    set last -Inf
    foreach row [dict get $table rows] {
        if {[lindex $row 0] <= $last} {
            error "$path: strobe at [lindex $row 0] s does not follow the one at $last s"
        }
        set last [lindex $row 0]
    }
    return $table
}

# the last strobe before time t, which must lie within half a period of it
proc record::strobe_row {strobes t period} {
    set found {}
    foreach row [dict get $strobes rows] {
        if {[lindex $row 0] > $t} break
        set found $row
    }
    if {$found eq "" || $t - [lindex $found 0] > 0.5 * $period} {
        error "no strobe in the half period before t = $t s"
    }
    return $found
}

# threshold m Vref/8 of the ladder, tap(8+m) - tap(8-m)
proc record::threshold {strobes row m} {
    if {$m == 0} {
        return 0.0
    }
    set reference [value $strobes $row ref[expr {abs($m)}]]
    expr {$m > 0 ? $reference : -$reference}
}

# largest distance from its threshold of a stage's input whose decision disagrees with it,
# in volts, over the record's samples; 0 when every decision agrees
proc record::decision_error {setup table strobes stage} {
    variable stages
    set period [dict get $setup period]
    set analog [expr {[dict get $setup vdda] / 2.0}]
    set read [dict get $stages $stage read]
    set worst 0.0
    for {set n 0} {$n < [dict get $setup samples]} {incr n} {
        set sampled [expr {[dict get $setup first_sample] + $n * $period}]
        set bits [stage_bits $table $stage $sampled $period $analog]
        set held [strobe_row $strobes [expr {$sampled + $read * $period}] $period]
        set input [value $strobes $held [dict get $stages $stage input]]
        foreach bit $bits m [dict get $stages $stage levels] {
            set threshold [threshold $strobes $held $m]
            if {($input > $threshold) != $bit} {
                set worst [expr {max($worst, abs($input - $threshold))}]
            }
        }
    }
    return $worst
}

# worst decision errors of the flash and of the two sub-ADCs of a run folder, in volts
proc record::decision_errors {folder setup table} {
    variable stages
    foreach strobe {1 2} {
        set strobes($strobe) [read_strobes [file join $folder adc_strobe$strobe.txt]]
    }
    foreach stage {d1 d2 d3} {
        set worst($stage) [decision_error $setup $table $strobes([dict get $stages $stage strobe]) $stage]
    }
    dict create flash $worst(d3) sub [expr {max($worst(d1), $worst(d2))}]
}
