source [file join [file dirname [info script]] model.tcl]

if {[catch {
    # the noise pre-run; its input-referred noise goes into the records
    set noise [noise::run]
    set noise_uv [dict get $noise input_noise_uv]

    # the records side by side, the rippled one where the corner carries ripple_vpp, and
    # beside them the nominal block decks that parameterize the model at the bench's clock
    set ripple [converter::ripple_vpp]
    set names [list [converter::write_deck adc benches/adc.sp [list noise_uv $noise_uv]]]
    if {$ripple > 0} {
        lappend names [converter::write_deck ripple benches/adc.sp [list noise_uv $noise_uv ripple_vpp $ripple]]
    }
    lappend names [model::block_deck model_blocks clocked]
    converter::run_all $names

    set clean [converter::record [file join $env(SIGNOFF_DIR) adc]]
    set lines [converter::adc_report $clean $noise_uv]
    lappend lines {*}[noise::report $noise]
    if {$ripple > 0} {
        set rippled [converter::record [file join $env(SIGNOFF_DIR) ripple]]
        lappend lines {*}[converter::ripple_report $clean $rippled $ripple]
    }

    # after the records, the decks that read them side by side
    set logic_here [converter::logic_here]
    set after {}
    if {$logic_here} {
        lappend after [converter::write_logic_deck logic $clean]
    }
    converter::run_all $after
    set logic {}
    if {$logic_here} {
        set logic [converter::logic_power [file join $env(SIGNOFF_DIR) logic] $clean]
    }
    lappend lines {*}[converter::power_report $clean $logic]

    # the model with the block runs' parameters and the bench's noise converts the same sine
    set blocks [file join $env(SIGNOFF_DIR) model_blocks]
    set values [model::parameters $blocks]
    set model_sndr [model::sine_sndr [file join $blocks parameters.txt] $noise_uv]
    lappend lines [format "model_sndr_db = %.3f" $model_sndr]
    lappend lines [format "model_error_db = %.3f" [expr {abs($model_sndr - [dict get $clean sndr])}]]
    foreach stage {mdac1 mdac2} {
        lappend lines [format "${stage}_settling_pct = %.4f" [expr {100.0 * [dict get $values ${stage}_settling]}]]
    }
    set model_cpu [expr {[converter::cpu_seconds $blocks] + $model::cpu_seconds + [model::own_cpu_seconds]}]
    lappend lines [format "model_cpu_s = %.1f" $model_cpu]
} message]} {
    puts stderr "adc bench: $message"
    exit 1
}
puts [join $lines \n]
puts "note: noise_uv is an estimate from .noise runs of the SHA and MDAC1, added at the input as seeded steps"
puts "note: model_sndr_db is the model's, from nominal block runs at this corner and clock with the same noise estimate"
if {$ripple == 0} {
    puts "note: no rippled record, because this corner's ripple_vpp is 0"
}
if {!$logic_here} {
    puts "note: the synthesized logic's power (power_logic_mw, power_mw) is simulated at tt and 10 MS/s alone, where the power row stands"
}
