# test-mode ramp of an ideal pipeline with chosen thresholds and output offsets

namespace eval test_ramp {
    variable defaults {
        vref 0.6 from -0.63 to 0.63 step 5e-5 move {}
        sha_offset 0 mdac1_offset 0 mdac2_offset 0 noise 0 seed 1
    }
}

proc test_ramp::level_name {prefix step} {
    expr {$step < 0 ? "${prefix}_m[expr {-$step}]" : $step == 0 ? "${prefix}_0" : "${prefix}_p$step"}
}

# thresholds on each stage's own input, nominal m Vref/8 plus any move by name
proc test_ramp::thresholds {vref move} {
    set table {}
    foreach {prefix steps} {s1 {-5 -3 -1 1 3 5} s2 {-5 -3 -1 1 3 5} f {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7}} {
        set levels {}
        foreach step $steps {
            set name [level_name $prefix $step]
            set level [expr {$step * $vref / 8.0}]
            if {[dict exists $move $name]} {
                set level [expr {$level + [dict get $move $name]}]
            }
            lappend levels $level
        }
        lappend table $levels
    }
    return $table
}

proc test_ramp::fired {value thresholds} {
    set count 0
    foreach threshold $thresholds {
        if {$value > $threshold} {
            incr count
        }
    }
    return $count
}

# test-mode bus word of one input: flip-around sha of gain 1, two stages of gain 4, and
# gaussian noise of the given rms at the input
proc test_ramp::word {input table options} {
    dict with options {}
    lassign $table first second flash
    set held [expr {$input + $sha_offset}]
    if {$noise > 0} {
        set held [expr {$held + $noise * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
    }
    set d1 [fired $held $first]
    set residue [expr {4.0 * $held - ($d1 - 3) * $vref + $mdac1_offset}]
    set d2 [fired $residue $second]
    set residue [expr {4.0 * $residue - ($d2 - 3) * $vref + $mdac2_offset}]
    set d3 [fired $residue $flash]
    expr {128 * $d1 + 16 * $d2 + $d3}
}

# one line per conversion from `from` to `to` volts; inside the ends the grid is offset by
# a quarter step so that no input sits on a nominal threshold
proc test_ramp::write {path args} {
    variable defaults
    set options [dict merge $defaults $args]
    dict with options {}
    set table [thresholds $vref $move]
    set count [expr {int(round(($to - $from) / $step))}]
    expr {srand($seed)}
    set lines {}
    for {set n 0} {$n <= $count} {incr n} {
        if {$n == 0} {
            set input $from
        } elseif {$n == $count} {
            set input $to
        } else {
            set input [expr {$from + ($n + 0.25) * $step}]
        }
        lappend lines [format "%.8f %d" $input [word $input $table $options]]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
