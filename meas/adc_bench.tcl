source [file join [file dirname [info script]] converter.tcl]
source [file join [file dirname [info script]] noise.tcl]

if {[catch {
    set noise [noise::input_uv]
    converter::write_deck adc benches/adc.sp [list noise_uv $noise]
    converter::run_all adc adc
    set result [converter::record [file join $env(SIGNOFF_DIR) adc]]
} message]} {
    puts stderr "adc bench: $message"
    exit 1
}
puts [join [converter::adc_report $result $noise] \n]
puts "note: noise_uv is an estimate from .noise runs of the SHA and MDAC1, added at the input as seeded steps"
