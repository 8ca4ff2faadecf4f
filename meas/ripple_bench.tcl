source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] noise.tcl]

# clean and rippled records as two ngspice runs side by side, each as long as one adc run
if {[catch {
    set noise [noise::input_uv]
    converter::write_deck clean benches/adc.sp [list noise_uv $noise]
    converter::write_deck ripple benches/adc.sp [list noise_uv $noise ripple_vpp 0.05]
    converter::run_all {clean ripple}
    set clean [converter::record [file join $env(SIGNOFF_DIR) clean]]
    set ripple [converter::record [file join $env(SIGNOFF_DIR) ripple]]
} message]} {
    puts stderr "ripple bench: $message"
    exit 1
}
puts [join [converter::ripple_report $clean $ripple $noise] \n]
