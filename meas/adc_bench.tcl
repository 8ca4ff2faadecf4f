source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] noise.tcl]

# where the corner carries supply ripple, the rippled record runs beside the clean one
if {[catch {
    lassign [noise::input_uv] noise noise_cpu
    set ripple [converter::ripple_vpp]
    set names [list [converter::write_deck adc benches/adc.sp [list noise_uv $noise]]]
    if {$ripple > 0} {
        lappend names [converter::write_deck ripple benches/adc.sp [list noise_uv $noise ripple_vpp $ripple]]
    }
    converter::run_all $names
    set clean [converter::record [file join $env(SIGNOFF_DIR) adc]]
    set lines [converter::adc_report $clean $noise]
    lappend lines [format "noise_cpu_s = %.1f" $noise_cpu]
    if {$ripple > 0} {
        set rippled [converter::record [file join $env(SIGNOFF_DIR) ripple]]
        lappend lines {*}[converter::ripple_report $clean $rippled $ripple]
    }
} message]} {
    puts stderr "adc bench: $message"
    exit 1
}
puts [join $lines \n]
puts "note: noise_uv is an estimate from .noise runs of the SHA and MDAC1, added at the input as seeded steps"
if {$ripple == 0} {
    puts "note: no rippled record, because this corner's ripple_vpp is 0"
}
