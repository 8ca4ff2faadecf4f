source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] linearity.tcl]
source [file join [file dirname [info script]] noise.tcl]
source [file join [file dirname [info script]] tester.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable image [file join $root build model model.vvp]

    # comparators of each bank in bit order, with the unit m of each bit
    variable banks {
        sub1 {s1 {-5 -3 -1 1 3 5}}
        sub2 {s2 {-5 -3 -1 1 3 5}}
        flash {f {-7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7}}
    }

    # drawn feedback factors, through which each ota offset reaches its stage output
    variable sha_beta 0.84
    variable mdac_beta 0.21

    # the bench's ramps: 40 hits a code for the histogram, and 0.2 mV steps for the tester
    variable histogram_ramp {-0.61 0.61 10401}
    variable tester_ramp {-0.62 0.62 6201}

    # user and system time of the model runs so far
    variable cpu_seconds 0.0
}

# the 27 units as {bank bit prefix m name}, in the tester's order
proc model::units {} {
    variable banks
    set units {}
    foreach {bank description} $banks {
        lassign $description prefix steps
        set bit 0
        foreach m $steps {
            lappend units [list $bank $bit $prefix $m [tester::step_name $prefix $m]]
            incr bit
        }
    }
    return $units
}

# user and system time of this Tcl process, from the kernel's tick counts (fields 14 and 15
# of its stat line, counted after the command name in parentheses)
proc model::own_cpu_seconds {} {
    set line [converter::slurp /proc/[pid]/stat]
    set fields [split [string range $line [string last ) $line]+2 end]]
    expr {([lindex $fields 11] + [lindex $fields 12]) / 100.0}
}

# parameters of an ideal converter: every threshold at m Vref/8, gain 4, no offset
proc model::ideal_parameters {{vref 0.6}} {
    variable sha_beta
    variable mdac_beta
    set values [dict create vref $vref noise_uv 0 seed 1 sha_gain 1 sha_offset_v 0 sha_beta $sha_beta]
    foreach stage {mdac1 mdac2} {
        dict set values ${stage}_gain 4
        foreach k {1 2 3} {
            dict set values ${stage}_dac$k 1
        }
        dict set values ${stage}_offset_v 0
        dict set values ${stage}_beta $mdac_beta
        dict set values ${stage}_settling 0
    }
    foreach unit [units] {
        lassign $unit bank bit prefix m
        dict set values ${bank}_trip_$bit [expr {$m * $vref / 8.0}]
    }
    return $values
}

proc model::write_parameters {path values} {
    set lines {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "parameter $key reads '$value'"
        }
        lappend lines "$key $value"
    }
    converter::spit $path [join $lines \n]\n
    return $path
}

# one run of the compiled model; stimulus and its options as plusargs
proc model::simulate {parameters out args} {
    variable image
    if {![file exists $image]} {
        error "$image is not built (make model)"
    }
    if {![file readable $parameters]} {
        error "$parameters: missing"
    }
    file delete $out
    set plusargs [list +parameters=$parameters +out=$out]
    foreach {key value} $args {
        lappend plusargs +$key=$value
    }
    set timing $out.cpu
    if {[catch {exec /usr/bin/time -f "%U %S" -o $timing vvp -n $image {*}$plusargs 2>@1} output]} {
        error "model: $output"
    }
    if {[regexp -line {^.*(FATAL|[Ee]rror).*$} $output line]} {
        error "model: $line"
    }
    lassign [converter::slurp $timing] user system
    variable cpu_seconds
    set cpu_seconds [expr {$cpu_seconds + $user + $system}]
    if {![file exists $out]} {
        error "model wrote no $out"
    }
    return $out
}

proc model::ramp {parameters out start stop points {test_mode 0}} {
    simulate $parameters $out stimulus ramp start $start stop $stop points $points test_mode $test_mode
}

# codes of the converter bench's 64-sample test sine
proc model::sine_codes {parameters out} {
    simulate $parameters $out stimulus sine
    set codes [linearity::read_codes $out]
    if {[llength $codes] != 64} {
        error "$out: [llength $codes] conversions of the test sine, expected 64"
    }
    return $codes
}

# the model's SNDR on the test sine, with the input-referred noise given and the rest of the
# parameters as in the file
proc model::sine_sndr {parameters noise_uv} {
    if {![string is double -strict $noise_uv] || $noise_uv < 0} {
        error "noise '$noise_uv' is not a level in uV"
    }
    set values [record::read_values $parameters {}]
    dict set values noise_uv $noise_uv
    set root [file rootname $parameters]
    set noisy [write_parameters ${root}_noise.txt $values]
    sndr::measure [sine_codes $noisy ${root}_sine.txt] 29
}

# every input at which each unit turns over, as the model's own equations give them
proc model::levels {parameters out} {
    simulate $parameters $out stimulus levels
    set levels [dict create]
    foreach line [split [converter::slurp $out] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$out: '$line' is not a unit and a level"
        }
        dict lappend levels {*}$line
    }
    foreach unit [units] {
        if {![dict exists $levels [lindex $unit 4]]} {
            error "$out: no level of [lindex $unit 4]"
        }
    }
    return $levels
}

# largest distance of a tester level from the nearest level of the same unit that the model
# gives; every one of the 27 must be found
proc model::tester_error {found levels} {
    set worst 0.0
    foreach name [dict get $found names] level [dict get $found levels] {
        if {$level eq ""} {
            error "the tester found no level of $name"
        }
        if {![dict exists $levels $name]} {
            error "the model gives no level of $name"
        }
        set nearest Inf
        foreach own [dict get $levels $name] {
            set distance [expr {abs($level - $own)}]
            if {$distance < $nearest} {
                set nearest $distance
            }
        }
        if {$nearest > $worst} {
            set worst $nearest
        }
    }
    return $worst
}

# trip point, bracket and nominal threshold of every unit from the trial lines of a trips run,
# each trial the unit's input less its threshold from the taps at that instant; a decision is
# read against half the supply, and the threshold is that of the taps' last levels
proc model::trip_points {log} {
    set text [converter::slurp $log]
    if {![regexp -line {^trip_supply_v = (\S+)$} $text -> supply] || ![string is double -strict $supply]} {
        error "$log: no trip_supply_v"
    }
    set trials [dict create]
    set taps [dict create]
    foreach line [split $text \n] {
        if {[regexp {^trial (\S+) (\S+) (\S+) (\S+)\s*$} $line -> unit step offset decided]} {
            if {![string is double -strict $offset] || ![string is double -strict $decided]} {
                error "$log: '$line' is not a trial"
            }
            if {abs($decided - $supply / 2.0) < 0.3 * $supply} {
                error "$log: $unit made no decision at trial $step ($decided V)"
            }
            dict lappend trials $unit [list $offset [expr {$decided > $supply / 2.0}]]
        } elseif {[regexp {^tap (\d+) (\S+)\s*$} $line -> k level]} {
            if {![string is double -strict $level]} {
                error "$log: '$line' is not a tap level"
            }
            dict set taps $k $level
        }
    }
    for {set k 1} {$k <= 15} {incr k} {
        if {![dict exists $taps $k]} {
            error "$log: no level of tap $k"
        }
    }

    set result [dict create]
    foreach unit [units] {
        lassign $unit bank bit prefix m
        set key ${prefix}_$bit
        if {![dict exists $trials $key]} {
            error "$log: no trials of $key"
        }
        set low -Inf
        set high Inf
        foreach trial [dict get $trials $key] {
            lassign $trial offset above
            if {$above && $offset < $high} {
                set high $offset
            } elseif {!$above && $offset > $low} {
                set low $offset
            }
        }
        if {$low == -Inf || $high == Inf} {
            error "$log: $key decided the same way at every trial, so its trip point lies outside the search"
        }
        if {$low >= $high} {
            error "$log: $key decided above [format %.4f $high] V and below [format %.4f $low] V off its threshold"
        }
        set nominal [expr {[dict get $taps [expr {8 + $m}]] - [dict get $taps [expr {8 - $m}]]}]
        dict set result ${bank}_$bit [dict create \
            trip [expr {$nominal + ($low + $high) / 2.0}] bracket [expr {$high - $low}] nominal $nominal]
    }
    return $result
}

# least-squares solution of rows {a1 .. an b}, each row one equation a . x = b
proc model::least_squares {rows} {
    set count [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $count} {
        error "[llength $rows] equations for $count unknowns"
    }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j <= $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }

    # gaussian elimination with partial pivoting on the normal equations
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i $column} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "the equations do not fix unknown [expr {$column + 1}]"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $count} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            set line {}
            foreach value [lindex $matrix $i] top [lindex $matrix $column] {
                lappend line [expr {$value - $factor * $top}]
            }
            lset matrix $i $line
        }
    }
    set solution {}
    for {set i 0} {$i < $count} {incr i} {
        lappend solution [expr {[lindex $matrix $i $count] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# the dac unit levels that a thermometer count gives, as the mdac's select sets them
proc model::unit_levels {count} {
    if {![string is integer -strict $count] || $count < 0 || $count > 6} {
        error "count '$count' is outside 0 to 6"
    }
    lmap k {1 2 3} {expr {$count >= 3 + $k ? 1 : $count <= 3 - $k ? -1 : 0}}
}

# gain, dac steps and intercept of each mdac from the point lines of a clocked run, each residue
# fitted as gain x input - vref (step1 s1 + step2 s2 + step3 s3) + intercept
proc model::clocked_transfers {log vref} {
    set first {}
    set second {}
    foreach line [split [converter::slurp $log] \n] {
        if {![regexp {^point \S+ (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $line -> level count1 residue1 count2 residue2]} {
            continue
        }
        foreach value [list $level $count1 $residue1 $count2 $residue2] {
            if {![string is double -strict $value]} {
                error "$log: '$line' is not a point"
            }
        }
        lappend first [list $level {*}[lmap s [unit_levels [expr {int($count1)}]] {expr {-$vref * $s}}] 1.0 $residue1]
        lappend second [list $residue1 {*}[lmap s [unit_levels [expr {int($count2)}]] {expr {-$vref * $s}}] 1.0 $residue2]
    }
    if {[llength $first] == 0} {
        error "$log: no points of a clocked run"
    }
    set result [dict create]
    foreach stage {mdac1 mdac2} rows [list $first $second] {
        lassign [least_squares $rows] gain step1 step2 step3 intercept
        dict set result $stage [dict create gain $gain steps [list $step1 $step2 $step3] intercept $intercept]
    }
    return $result
}

# the model's parameters from the log of a block run in folder, written to path (parameters.txt
# in folder unless given). The sha gain is taken as 1 and the noise as 0. A static run gives
# each mdac its mim ratios and ota offset with no settling error. A clocked run keeps the
# static gain, and its settling error is the share of that gain which the clocked transfer
# loses, so that the model's dac steps and offset, scaled by it, give the clocked transfer's
# own steps and intercept
proc model::parameters {folder {path {}}} {
    variable sha_beta
    variable mdac_beta
    if {$path eq ""} {
        set path [file join $folder parameters.txt]
    }
    set log [file join $folder deck.log]
    set values [noise::read_values $log]
    set vref [noise::figure $values vref_v $log]
    set parameters [dict create vref $vref noise_uv 0 \
        seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 1}] \
        sha_gain 1 sha_offset_v [expr {[noise::figure $values offset_sha_mv $log] / 1000.0}] sha_beta $sha_beta]
    set clocked [regexp -line {^point } [converter::slurp $log]]
    if {$clocked} {
        set transfers [clocked_transfers $log $vref]
    }
    foreach stage {mdac1 mdac2} {
        set gain 1.0
        set steps {}
        foreach k {1 2 3} {
            set step [noise::figure $values ${stage}_dac$k $log]
            lappend steps $step
            set gain [expr {$gain + $step}]
        }
        set offset [expr {[noise::figure $values offset_${stage}_mv $log] / 1000.0}]
        set settling 0.0
        if {$clocked} {
            set transfer [dict get $transfers $stage]
            set settling [expr {1.0 - [dict get $transfer gain] / $gain}]
            set steps [lmap step [dict get $transfer steps] {expr {$step / (1.0 - $settling)}}]
            set offset [expr {[dict get $transfer intercept] * $mdac_beta / (1.0 - $settling)}]
        }
        dict set parameters ${stage}_gain $gain
        foreach k {1 2 3} step $steps {
            dict set parameters ${stage}_dac$k $step
        }
        dict set parameters ${stage}_offset_v $offset
        dict set parameters ${stage}_beta $mdac_beta
        dict set parameters ${stage}_settling $settling
    }
    dict for {key point} [trip_points $log] {
        lassign [split $key _] bank bit
        dict set parameters ${bank}_trip_$bit [dict get $point trip]
    }
    write_parameters $path $parameters
    return $parameters
}

# figures of a block run in folder with the parameters taken from it, as name value pairs in the
# order printed: the ota offsets (at the converter input too), gains against 4 and dac steps
# against Vref Cu/Cf with Cu = Cf, each trip point less its threshold from the ladder's own
# taps with its bracket, and for a clocked run the settling error of each mdac
proc model::block_figures {folder parameters} {
    variable sha_beta
    variable mdac_beta
    set log [file join $folder deck.log]
    set values [noise::read_values $log]
    set figures {}
    foreach stage {sha mdac1 mdac2} {
        set offset($stage) [noise::figure $values offset_${stage}_mv $log]
    }
    lappend figures offset_total_mv [format %.3f [expr {$offset(sha) / $sha_beta
        + $offset(mdac1) / (4 * $mdac_beta) + $offset(mdac2) / (16 * $mdac_beta)}]]
    foreach stage {sha mdac1 mdac2} {
        lappend figures offset_${stage}_mv [format %.3f $offset($stage)]
    }
    foreach stage {mdac1 mdac2} {
        set prefix [expr {$stage eq "mdac1" ? "" : "mdac2_"}]
        set gain [dict get $parameters ${stage}_gain]
        set settling [dict get $parameters ${stage}_settling]
        lappend figures ${stage}_gain_pct [format %.4f [expr {100.0 * ($gain / 4.0 - 1.0)}]]
        foreach k {1 2 3} {
            set step [expr {[dict get $parameters ${stage}_dac$k] * (1.0 - $settling)}]
            lappend figures ${prefix}dac_step${k}_pct [format %.4f [expr {100.0 * ($step - 1.0)}]]
        }
        if {[regexp -line {^point } [converter::slurp $log]]} {
            lappend figures ${stage}_settling_pct [format %.4f [expr {100.0 * $settling}]]
            lappend figures ${stage}_clocked_gain_pct [format %.4f [expr {100.0 * ($gain * (1.0 - $settling) / 4.0 - 1.0)}]]
        }
    }
    set trips [trip_points $log]
    foreach key {trip bracket} {
        foreach unit [units] {
            lassign $unit bank bit
            set point [dict get $trips ${bank}_$bit]
            set value [expr {$key eq "trip" ? [dict get $point trip] - [dict get $point nominal] : [dict get $point bracket]}]
            lappend figures ${key}_${bank}_${bit}_mv [format %.3f [expr {1000.0 * $value}]]
        }
    }
    return $figures
}

# the block decks of one run in folder name under $SIGNOFF_DIR: each circuit in its own
# folder, all of them sourced by one ngspice run
proc model::block_deck {name form} {
    switch -- $form {
        static {set circuits {stages trips}}
        clocked {set circuits {stages trips clocked}}
        default {error "block deck form '$form' is neither static nor clocked"}
    }
    set lines [list "model blocks: [join $circuits {, }], one circuit each" .control]
    foreach circuit $circuits {
        converter::write_deck $name/$circuit benches/model_$circuit.sp {}
        lappend lines "source $circuit/deck.sp"
    }
    lappend lines .endc .end
    converter::spit [file join $::env(SIGNOFF_DIR) $name deck.sp] [join $lines \n]\n
    return $name
}
