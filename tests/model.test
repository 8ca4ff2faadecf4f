package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas model.tcl]
source [file join $here cases model_log.tcl]

proc scratch {} {
    makeDirectory model_scratch[incr ::scratch_count]
}

proc parameters {args} {
    set values [model::ideal_parameters]
    foreach {key value} $args {
        if {![dict exists $values $key]} {
            error "no parameter $key"
        }
        dict set values $key $value
    }
    model::write_parameters [file join [scratch] parameters.txt] $values
}

proc histogram {path} {
    set ramp [model::ramp $path [file join [file dirname $path] ramp.txt] {*}$model::histogram_ramp]
    linearity::measure [linearity::read_codes $ramp]
}

# the two codes of largest dnl in increasing order, each with whether its dnl lies within
# 0.04 LSB (a ramp of 40 hits a code) of the dnl expected
proc widest {result expected} {
    set codes {}
    set code 1
    foreach value [dict get $result dnl] {
        lappend codes [list $code $value]
        incr code
    }
    lmap item [lsort -integer -index 0 [lrange [lsort -real -decreasing -index 1 $codes] 0 1]] {
        list [lindex $item 0] [expr {abs([lindex $item 1] - $expected) < 0.04}]
    }
}

proc word {path input {test_mode 0}} {
    set out [model::ramp $path [file join [file dirname $path] word.txt] $input [expr {$input + 1e-6}] 2 $test_mode]
    lindex [split [converter::slurp $out] \n] 0 1
}

# the level of a unit nearest an input, to the microvolt
proc level {levels name near} {
    set best Inf
    foreach value [dict get $levels $name] {
        if {abs($value - $near) < abs($best - $near)} {
            set best $value
        }
    }
    format %.7f $best
}

# the model against its own ideal parameters

test model-ideal-transfer {ideal parameters give an ideal 8-bit transfer} -body {
    set result [histogram [parameters]]
    list [expr {[dict get $result dnl_peak_lsb] < 0.03}] [expr {[dict get $result inl_peak_lsb] < 0.03}] \
        [dict get $result missing_codes]
} -result {1 1 0}

test model-ideal-zero {code 128 is the first code above zero, and one LSB is 1.2 V / 256} -body {
    set path [parameters]
    set levels [model::levels $path [file join [file dirname $path] levels.txt]]
    list [expr {[word $path -1e-5] / 4}] [expr {[word $path 1e-5] / 4}] [level $levels f_0 0] [level $levels f_p1 0.005] \
        [format %.7f [expr {1.2 / 256}]]
} -result {127 128 0.0000000 0.0046875 0.0046875}

test model-test-mode {test mode puts D1, D2 and D3 on the bus} -body {
    set path [parameters]
    list [word $path 1e-4] [word $path 1e-4 1] [word $path 0.1 1]
} -result {512 440 549}

# planted errors with known answers

test model-dac-unit-1 {unit 1 1 % large widens the codes at +-75 mV by 0.32 LSB} -body {
    widest [histogram [parameters mdac1_dac1 1.01]] 0.32
} -result {{112 1} {143 1}}

test model-dac-unit-2 {unit 2 1 % large widens the codes at +-225 mV} -body {
    widest [histogram [parameters mdac1_dac2 1.01]] 0.32
} -result {{80 1} {175 1}}

test model-dac-unit-3 {unit 3 1 % small narrows the codes just outside +-375 mV} -body {
    set result [histogram [parameters mdac1_dac3 0.99]]
    set dnl [dict get $result dnl]
    lmap value [list [lindex $dnl 46] [lindex $dnl 207] [dict get $result dnl_peak_lsb]] {
        expr {abs(abs($value) - 0.32) < 0.04 ? [expr {$value < 0 ? "narrow" : "wide"}] : $value}
    }
} -result {narrow narrow wide}

test model-offsets {an sha offset moves every level, an mdac1 offset only the later stages'} -body {
    set path [parameters sha_offset_v 0.00084 mdac1_offset_v 0.00021]
    set levels [model::levels $path [file join [file dirname $path] levels.txt]]
    list [level $levels s1_p1 0.075] [level $levels s2_p1 0.019]
} -result {0.0740000 0.0175000}

test model-settling {a settling error of 1 % moves the stage-2 levels out by 1 %} -body {
    set path [parameters mdac1_settling 0.01]
    set levels [model::levels $path [file join [file dirname $path] levels.txt]]
    list [level $levels s1_p1 0.075] [level $levels s2_p1 0.019] [level $levels s2_m1 -0.019]
} -result {0.0750000 0.0189394 -0.0189394}

test model-noise {noise of 2 mV rms costs about 5.5 dB, the same draw every run} -body {
    set path [parameters]
    set clean [model::sine_sndr $path 0]
    set noisy [model::sine_sndr $path 2000]
    list [expr {$clean > 49 && $clean < 51}] [expr {$clean - $noisy > 4 && $clean - $noisy < 7}] \
        [expr {[model::sine_sndr $path 2000] == $noisy}]
} -result {1 1 1}

test model-missing-key {a parameters file without a key fails and names it} -body {
    set values [model::ideal_parameters]
    dict unset values mdac2_dac3
    set path [model::write_parameters [file join [scratch] parameters.txt] $values]
    model::sine_codes $path [file join [file dirname $path] sine.txt]
} -returnCodes error -match glob -result {*no mdac2_dac3*}

test model-missing-file {a missing parameters file fails} -body {
    model::sine_codes [file join [scratch] none.txt] [file join [scratch] sine.txt]
} -returnCodes error -match glob -result {*none.txt: missing}

# the tester against the model's own levels

test model-tester-levels {the tester finds the model's own levels within half a ramp step} -body {
    set path [parameters sha_offset_v 0.002 mdac1_offset_v -0.001 mdac2_offset_v 0.003 mdac1_dac2 1.004 \
        mdac2_dac1 0.996 sub1_trip_2 -0.08 sub2_trip_4 0.23 flash_trip_9 0.146 mdac1_gain 3.99]
    set folder [file dirname $path]
    set found [tester::levels [model::ramp $path [file join $folder test.txt] {*}$model::tester_ramp 1]]
    set levels [model::levels $path [file join $folder levels.txt]]
    list [expr {[model::tester_error $found $levels] <= 0.1e-3 + 1e-9}] [llength [dict get $found flagged]]
} -result {1 0}

test model-tester-error-order {the worst distance wins in either order} -body {
    set levels [dict create a {0.1 0.2} b {-0.3}]
    list [format %.6f [model::tester_error {names {a b} levels {0.2003 -0.3007}} $levels]] \
        [format %.6f [model::tester_error {names {a b} levels {0.1007 -0.3003}} $levels]]
} -result {0.000700 0.000700}

test model-tester-error-missing {a level that the tester did not find fails} -body {
    model::tester_error {names {a b} levels {0.2 {}}} [dict create a 0.2 b 0.3]
} -returnCodes error -result {the tester found no level of b}

# trip points from search trials

proc trips_log {errors {edit {}}} {
    set lines [model_log::trials $errors]
    if {$edit ne ""} {
        set lines [{*}$edit $lines]
    }
    model_log::write [file join [scratch] deck.log] $lines
}

test model-trips {each trip point is found within its 0.75 mV bracket, both signs} -body {
    set errors {sub1_0 0.0031 sub2_5 -0.0122 flash_7 0.0004 flash_14 -0.0303 flash_3 0.0}
    set trips [model::trip_points [trips_log $errors]]
    lmap {key error} $errors {
        set point [dict get $trips $key]
        set found [expr {[dict get $point trip] - [dict get $point nominal]}]
        list $key [expr {abs($found - $error) <= [dict get $point bracket] / 2}] \
            [format %.2f [expr {1000 * [dict get $point bracket]}]]
    }
} -result {{sub1_0 1 0.75} {sub2_5 1 0.75} {flash_7 1 0.75} {flash_14 1 0.75} {flash_3 1 0.75}}

test model-trips-outside {a unit that decides the same way at every trial fails} -body {
    model::trip_points [trips_log {flash_2 0.06}]
} -returnCodes error -match glob -result {*f_2 decided the same way at every trial*}

proc flip {unit step lines} {
    lmap line $lines {
        if {[lindex $line 1] eq $unit && [lindex $line 2] == $step} {
            lset line 4 [expr {[lindex $line 4] > 1 ? 1e-6 : 1.62}]
        }
        set line
    }
}

test model-trips-inconsistent {decisions that contradict each other fail} -body {
    model::trip_points [trips_log {} {flip s2_1 4}]
} -returnCodes error -match glob -result {*s2_1 decided above*}

proc metastable {lines} {
    lmap line $lines {
        if {[lindex $line 1] eq "s1_3" && [lindex $line 2] == 2} {
            lset line 4 0.7
        }
        set line
    }
}

test model-trips-undecided {a decision near half the supply fails} -body {
    model::trip_points [trips_log {} metastable]
} -returnCodes error -match glob -result {*s1_3 made no decision at trial 2*}

proc drop_tap {lines} {
    lsearch -all -inline -not -regexp $lines {^tap 9 }
}

test model-trips-missing-tap {a log without tap 9 fails} -body {
    model::trip_points [trips_log {} drop_tap]
} -returnCodes error -match glob -result {*no level of tap 9}

# parameters of block runs

proc blocks_log {{points {}}} {
    set lines [model_log::stages {1.2 -0.42 2.1} {1.002 0.997 1.001} {0.999 1.003 1.0}]
    lappend lines {*}[model_log::trials {sub2_3 0.005}] {*}$points
    set folder [scratch]
    model_log::write [file join $folder deck.log] $lines
    return $folder
}

test model-parameters-static {a static run gives the mim gain, the offsets in volts and no settling} -body {
    set folder [blocks_log]
    set values [model::parameters $folder [file join $folder parameters.txt]]
    set written [record::read_values [file join $folder parameters.txt] {}]
    list [format %.4f [dict get $values mdac1_gain]] [dict get $values mdac2_dac2] [dict get $values sha_offset_v] \
        [format %.6f [dict get $values mdac1_offset_v]] [dict get $values mdac2_settling] \
        [expr {abs([dict get $values sub2_trip_3] - 0.080) < 0.000375}] [expr {$written eq $values}]
} -result {4.0000 1.003 0.0012 -0.000420 0.0 1 1}

test model-parameters-clocked {a clocked run's settling and steps give back its own transfer} -body {
    set folder [blocks_log [model_log::points {3.99 {1.001 0.998 1.0} 0.0004} {3.98 {0.999 1.002 1.004} -0.0002}]]
    set values [model::parameters $folder [file join $folder parameters.txt]]
    set settling [dict get $values mdac2_settling]
    list [format %.6f [expr {[dict get $values mdac1_gain] * (1 - [dict get $values mdac1_settling])}]] \
        [format %.6f [expr {[dict get $values mdac2_gain] * (1 - $settling)}]] \
        [format %.6f [expr {[dict get $values mdac2_dac3] * (1 - $settling)}]] \
        [format %.6f [expr {[dict get $values mdac1_offset_v] * (1 - [dict get $values mdac1_settling]) / 0.21}]] \
        [format %.6f [expr {[dict get $values mdac2_offset_v] * (1 - $settling) / 0.21}]]
} -result {3.990000 3.980000 1.004000 0.000400 -0.000200}

test model-parameters-missing {a log without an mdac2 offset fails} -body {
    set folder [blocks_log]
    set path [file join $folder deck.log]
    model_log::write $path [lsearch -all -inline -not -glob [split [converter::slurp $path] \n] offset_mdac2_mv*]
    model::parameters $folder [file join $folder parameters.txt]
} -returnCodes error -match glob -result {*no 'offset_mdac2_mv'}

test model-units {a thermometer count sets each dac unit as the select does} -body {
    lmap count {0 1 2 3 4 5 6} {model::unit_levels $count}
} -result {{-1 -1 -1} {-1 -1 0} {-1 0 0} {0 0 0} {1 0 0} {1 1 0} {1 1 1}}

test model-least-squares {an exact system is solved, an underdetermined one fails} -body {
    list [lmap x [model::least_squares {{1 1 3} {1 -1 1} {2 1 5}}] {format %.6f $x}] \
        [catch {model::least_squares {{1 2 3} {2 4 6}}}]
} -result {{2.000000 1.000000} 1}

# the block decks

test model-block-deck {the static and clocked forms source their circuits in one run} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [scratch]
    set ::env(SIGNOFF_HEADER) [makeFile {* header} header.spice]
    set ::env(SIGNOFF_NETLIST) [makeFile {* cells} cells.spice]
} -body {
    set static [model::block_deck static_blocks static]
    set clocked [model::block_deck clocked_blocks clocked]
    list [lsearch -all -inline [split [converter::slurp [file join $::env(SIGNOFF_DIR) $static deck.sp]] \n] source*] \
        [lsearch -all -inline [split [converter::slurp [file join $::env(SIGNOFF_DIR) $clocked deck.sp]] \n] source*] \
        [file exists [file join $::env(SIGNOFF_DIR) $clocked clocked deck.sp]]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -result {{{source stages/deck.sp} {source trips/deck.sp}} {{source stages/deck.sp} {source trips/deck.sp} {source clocked/deck.sp}} 1}

test model-block-deck-form {an unknown form fails} -body {
    model::block_deck blocks transient
} -returnCodes error -result {block deck form 'transient' is neither static nor clocked}

cleanupTests
