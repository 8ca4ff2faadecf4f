source [file join [file dirname [info script]] record.tcl]

set folder $env(SIGNOFF_DIR)
if {[catch {
    set setup [record::read_setup [file join $folder adc_setup.txt]]
    set table [record::read_table [file join $folder adc_record.txt]]
    set codes [record::checked_codes $setup $table]
    set sndr [sndr::measure $codes [expr {int([dict get $setup signal_bin])}]]
    set common_mode [record::common_mode_error $setup $table]
    set seconds [record::transient_seconds [file join $folder run.log]]
} message]} {
    puts stderr "adc post: $message"
    exit 1
}

puts [format "sndr_db = %.3f" $sndr]
puts [format "code_min = %d" [tcl::mathfunc::min {*}$codes]]
puts [format "code_max = %d" [tcl::mathfunc::max {*}$codes]]
puts [format "ocm_error_mv = %.2f" [expr {1000.0 * $common_mode}]]
puts [format "cpu_s = %.1f" [tcl::mathfunc::max {*}$seconds]]
