namespace eval tester {
    namespace export levels median

    # comparator steps of each stage, in Vref/8 on the stage's own input
    variable stage_steps {-5 -3 -1 1 3 5}
    variable flash_steps {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7}

    # the input span may miss a full-scale end by this much and still count as reached
    variable span_slack 1e-9
}

proc tester::step_name {prefix step} {
    if {$step < 0} {
        return ${prefix}_m[expr {-$step}]
    } elseif {$step == 0} {
        return ${prefix}_0
    }
    return ${prefix}_p$step
}

proc tester::names {} {
    variable stage_steps
    variable flash_steps
    set names {}
    foreach prefix {s1 s2} {
        foreach step $stage_steps {
            lappend names [step_name $prefix $step]
        }
    }
    foreach step $flash_steps {
        lappend names [step_name f $step]
    }
    return $names
}

proc tester::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# conversions as {input d1 d2 d3}, in increasing input
proc tester::read_ramp {path vref} {
    variable span_slack
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set ramp {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields input word
        # the negated comparison also refuses nan and inf, which string is double accepts
        if {[llength $fields] != 2 || ![string is double -strict $input] || !($input > -1e3 && $input < 1e3)
                || ![string is integer -strict $word]} {
            error "$path line $number: '$line' is not an input and a bus word"
        }
        if {$word < 0 || $word > 1023} {
            error "$path line $number: bus word $word is outside 0 to 1023"
        }
        set d1 [expr {$word >> 7}]
        set d2 [expr {($word >> 4) & 7}]
        set d3 [expr {$word & 15}]
        if {$d1 > 6 || $d2 > 6} {
            error "$path line $number: bus word $word holds a stage count of 7"
        }
        if {[llength $ramp] > 0 && $input <= $previous} {
            error "$path line $number: input $input does not increase"
        }
        set previous $input
        lappend ramp [list $input $d1 $d2 $d3]
    }

    if {[llength $ramp] == 0} {
        error "$path: no conversions"
    }
    set low [lindex $ramp 0 0]
    set high [lindex $ramp end 0]
    if {$low > -$vref + $span_slack || $high < $vref - $span_slack} {
        error "$path: truncated ramp, inputs span $low to $high V, not -$vref to $vref V"
    }
    return $ramp
}

# levels of the transitions 1 to top of a count over increasing inputs; a transition
# lies where as many conversions fall below it as read a lower count
proc tester::crossings {inputs counts top} {
    set below [lrepeat [expr {$top + 2}] 0]
    foreach count $counts {
        for {set index [expr {$count + 1}]} {$index <= $top} {incr index} {
            lset below $index [expr {[lindex $below $index] + 1}]
        }
    }
    set total [llength $counts]
    set found [dict create]
    for {set index 1} {$index <= $top} {incr index} {
        set lower [lindex $below $index]
        if {$lower > 0 && $lower < $total} {
            dict set found $index [expr {([lindex $inputs $lower-1] + [lindex $inputs $lower]) / 2.0}]
        }
    }
    return $found
}

# each level from the segment nearest mid-scale in code that holds it, less the median
# deviation of that segment, and of two equally near segments from the one nearer zero input.
# The median of one or two levels would hide the error of either, so a segment that holds
# fewer than three gives a level only where no larger segment holds it.
proc tester::judge {segments steps} {
    set best [dict create]
    foreach {distance found} $segments {
        if {[dict size $found] == 0} continue
        set small [expr {[dict size $found] < 3}]
        set shift [median [dict values [dict map {index item} $found {lindex $item 1}]]]
        dict for {index item} $found {
            lassign $item level deviation
            set rank [list $small $distance [expr {abs($level)}]]
            if {![dict exists $best $index] || [ranks_before $rank [lindex [dict get $best $index] 0]]} {
                dict set best $index [list $rank $level [expr {$deviation - $shift}]]
            }
        }
    }
    set levels {}
    set deviations {}
    for {set index 1} {$index <= [llength $steps]} {incr index} {
        if {[dict exists $best $index]} {
            lassign [dict get $best $index] rank level deviation
        } else {
            lassign {{} {}} level deviation
        }
        lappend levels $level
        lappend deviations $deviation
    }
    list $levels $deviations
}

proc tester::ranks_before {rank other} {
    foreach mine $rank theirs $other {
        if {$mine != $theirs} {
            return [expr {$mine < $theirs}]
        }
    }
    return 0
}

proc tester::levels {path {vref 0.6}} {
    variable stage_steps
    variable flash_steps
    if {![string is double -strict $vref] || $vref <= 0} {
        error "reference '$vref' is not a positive voltage"
    }
    set ramp [read_ramp $path $vref]
    set unit [expr {$vref / 8.0}]

    # stage 1 at the input
    set inputs [lmap conversion $ramp {lindex $conversion 0}]
    set found [crossings $inputs [lmap conversion $ramp {lindex $conversion 1}] 6]
    set levels {}
    set deviations {}
    for {set index 1} {$index <= 6} {incr index} {
        if {[dict exists $found $index]} {
            set level [dict get $found $index]
            lappend levels $level
            lappend deviations [expr {$level - [lindex $stage_steps $index-1] * $unit}]
        } else {
            lappend levels {}
            lappend deviations {}
        }
    }
    set windows [lrepeat 6 $unit]

    # conversions of each stage-1 and stage-2 segment
    set members [dict create]
    foreach conversion $ramp {
        lassign $conversion input d1 d2 d3
        dict lappend members $d1 [list $input $d2]
        dict lappend members $d1,$d2 [list $input $d3]
    }

    # stage 2 on the first residue
    set segments {}
    for {set d1 0} {$d1 <= 6} {incr d1} {
        if {![dict exists $members $d1]} continue
        set conversions [dict get $members $d1]
        set found [crossings [lmap item $conversions {lindex $item 0}] [lmap item $conversions {lindex $item 1}] 6]
        dict for {index level} $found {
            set residue [expr {4.0 * $level - ($d1 - 3) * $vref}]
            dict set found $index [list $level [expr {$residue - [lindex $stage_steps $index-1] * $unit}]]
        }
        lappend segments [expr {abs($d1 - 3)}] $found
    }
    lassign [judge $segments $stage_steps] stage_levels stage_deviations
    lappend levels {*}$stage_levels
    lappend deviations {*}$stage_deviations
    lappend windows {*}[lrepeat 6 $unit]

    # flash on the second residue
    set segments {}
    for {set d1 0} {$d1 <= 6} {incr d1} {
        for {set d2 0} {$d2 <= 6} {incr d2} {
            if {![dict exists $members $d1,$d2]} continue
            set conversions [dict get $members $d1,$d2]
            set found [crossings [lmap item $conversions {lindex $item 0}] [lmap item $conversions {lindex $item 1}] 15]
            dict for {index level} $found {
                set residue [expr {4.0 * (4.0 * $level - ($d1 - 3) * $vref) - ($d2 - 3) * $vref}]
                dict set found $index [list $level [expr {$residue - [lindex $flash_steps $index-1] * $unit}]]
            }
            lappend segments [expr {abs(4 * ($d1 - 3) + $d2 - 3)}] $found
        }
    }
    lassign [judge $segments $flash_steps] flash_levels flash_deviations
    lappend levels {*}$flash_levels
    lappend deviations {*}$flash_deviations

    # half a flash step on the second residue is half an output LSB at the input
    lappend windows {*}[lrepeat 15 [expr {$unit / 2.0}]]

    set names [names]
    set flagged {}
    foreach name $names deviation $deviations window $windows {
        if {$deviation eq "" || abs($deviation) > $window} {
            lappend flagged $name
        }
    }
    dict create names $names levels $levels deviations $deviations flagged $flagged
}

# a missing level prints no level or deviation line and counts among the flags
proc tester::report {result} {
    set lines {}
    foreach name [dict get $result names] level [dict get $result levels] {
        if {$level ne ""} {
            lappend lines [format "level_%s_mv = %.3f" $name [expr {1000.0 * $level}]]
        }
    }
    foreach name [dict get $result names] deviation [dict get $result deviations] {
        if {$deviation ne ""} {
            lappend lines [format "deviation_%s_mv = %.3f" $name [expr {1000.0 * $deviation}]]
        }
    }
    lappend lines "tester_flags = [llength [dict get $result flagged]]"
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh tester.tcl RAMPFILE ?VREF?"
        exit 2
    }
    if {[catch {tester::report [tester::levels {*}$argv]} lines]} {
        puts stderr "tester: $lines"
        exit 1
    }
    puts [join $lines \n]
}
