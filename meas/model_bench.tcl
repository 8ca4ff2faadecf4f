source [file join [file dirname [info script]] model.tcl]

if {[catch {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set run $env(SIGNOFF_DIR)

    # one ngspice run of the static block decks of this sample
    set blocks [model::block_deck blocks static]
    converter::run_all [list $blocks]
    set folder [file join $run $blocks]
    set parameters [file join $run parameters.txt]
    set values [model::parameters $folder $parameters]

    # the model on a histogram ramp, the test sine and a test-mode ramp
    set histogram [linearity::measure [linearity::read_codes \
        [model::ramp $parameters [file join $run ramp.txt] {*}$model::histogram_ramp]]]
    set sndr [sndr::measure [model::sine_codes $parameters [file join $run sine.txt]] 29]
    set test_ramp [model::ramp $parameters [file join $run test_ramp.txt] {*}$model::tester_ramp 1]
    set found [tester::levels $test_ramp [dict get $values vref]]
    set levels [model::levels $parameters [file join $run levels.txt]]
    set tester_error [model::tester_error $found $levels]

    set lines {}
    lappend lines [format "dnl_peak_lsb = %.4f" [dict get $histogram dnl_peak_lsb]]
    lappend lines [format "inl_peak_lsb = %.4f" [dict get $histogram inl_peak_lsb]]
    lappend lines "missing_codes = [dict get $histogram missing_codes]"
    lappend lines [format "hits_per_code = %.1f" [dict get $histogram hits_per_code]]
    lappend lines [format "sndr_db = %.3f" $sndr]
    foreach {name value} [model::block_figures $folder $values] {
        lappend lines "$name = $value"
    }
    lappend lines "tester_flags = [llength [dict get $found flagged]]"
    lappend lines [format "tester_error_mv = %.4f" [expr {1000.0 * $tester_error}]]
    set spice [converter::cpu_seconds $folder]
    lappend lines [format "cpu_spice_s = %.1f" $spice]
    set own [expr {$model::cpu_seconds + [model::own_cpu_seconds]}]
    lappend lines [format "cpu_model_s = %.1f" $own]
    lappend lines [format "cpu_s = %.1f" [expr {$spice + $own}]]
} message]} {
    puts stderr "model bench: $message"
    exit 1
}
puts [join $lines \n]
puts "note: the model's figures are static: mismatch only, with no noise and no settling error"
puts "note: the sha gain is taken as 1, and the ota offsets reach the stage outputs through the drawn feedback factors (0.84, 0.21)"
if {[llength [dict get $found flagged]] > 0} {
    puts "note: the tester flagged [join [dict get $found flagged] {, }]"
}
