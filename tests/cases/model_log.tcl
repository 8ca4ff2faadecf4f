# block-run logs with known figures, as the model's decks print them

namespace eval model_log {
    variable supply 1.62
    variable vref 0.6
}

# the trial lines of a seven-step search of every unit, each unit's trip point offset from its
# nominal threshold by the error given for its key (sub1_0 .. flash_14), in volts; each trial
# gives the input less the threshold
proc model_log::trials {errors} {
    variable supply
    variable vref
    set lines {}
    foreach unit [model::units] {
        lassign $unit bank bit prefix m
        set nominal [expr {$m * $vref / 8.0}]
        set trip [expr {$nominal + ([dict exists $errors ${bank}_$bit] ? [dict get $errors ${bank}_$bit] : 0.0)}]
        set input $nominal
        for {set s 1} {$s <= 7} {incr s} {
            set above [expr {$input > $trip}]
            lappend lines "trial ${prefix}_$bit $s [expr {$input - $nominal}] [expr {$above ? $supply : 1e-6}]"
            set input [expr {$input + ($above ? -1 : 1) * 0.024 * 2.0 ** (1 - $s)}]
        }
    }
    for {set k 1} {$k <= 15} {incr k} {
        lappend lines "tap $k [expr {0.5 + $k * $vref / 16.0}]"
    }
    lappend lines "trip_supply_v = $supply"
    return $lines
}

# the stage circuit's figures: offsets in mV and each mdac's three steps
proc model_log::stages {offsets steps1 steps2} {
    variable vref
    lassign $offsets sha mdac1 mdac2
    set lines [list "offset_sha_mv = $sha" "offset_mdac1_mv = $mdac1" "offset_mdac2_mv = $mdac2" "vref_v = $vref"]
    foreach stage {1 2} steps [list $steps1 $steps2] {
        foreach k {1 2 3} step $steps {
            lappend lines "mdac${stage}_dac$k = $step"
        }
    }
    return $lines
}

# point lines of a clocked run whose mdacs follow gain, steps and intercept exactly
proc model_log::points {first second} {
    variable vref
    set lines {}
    set n 0
    foreach {level count1} {0.05 3 -0.05 3 0.1875 4 0.375 5 0.5625 6 -0.1875 2} {
        set residue1 [transfer $first $level $count1]
        set count2 [expr {$residue1 > 0.375 ? 6 : $residue1 > 0.225 ? 5 : $residue1 > 0.075 ? 4
            : $residue1 > -0.075 ? 3 : $residue1 > -0.225 ? 2 : $residue1 > -0.375 ? 1 : 0}]
        set residue2 [transfer $second $residue1 $count2]
        lappend lines "point $n $level $count1 $residue1 $count2 $residue2"
        incr n
    }
    return $lines
}

proc model_log::transfer {stage level count} {
    variable vref
    lassign $stage gain steps intercept
    set residue [expr {$gain * $level + $intercept}]
    foreach step $steps s [model::unit_levels $count] {
        set residue [expr {$residue - $vref * $step * $s}]
    }
    return $residue
}

proc model_log::write {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
