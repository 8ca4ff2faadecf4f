source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] noise.tcl]

# the clean record is the adc bench's own at this corner, simulated by whichever bench comes first
if {[catch {
    set noise [noise::input_uv]
    converter::write_deck clean benches/adc.sp [list noise_uv $noise]
    converter::write_deck ripple benches/adc.sp [list noise_uv $noise ripple_vpp 0.05]
    converter::run_all {clean ripple} clean
    set clean [converter::record [file join $env(SIGNOFF_DIR) clean]]
    set ripple [converter::record [file join $env(SIGNOFF_DIR) ripple]]
} message]} {
    puts stderr "ripple bench: $message"
    exit 1
}
puts [join [converter::ripple_report $clean $ripple $noise] \n]
