source [file join [file dirname [info script]] record.tcl]

set folder $env(SIGNOFF_DIR)
if {[catch {
    set setup [record::read_setup [file join $folder adc_setup.txt]]
    set bin [expr {int([dict get $setup signal_bin])}]
    foreach name {clean ripple} {
        set table [record::read_table [file join $folder ${name}_record.txt]]
        set sndr($name) [sndr::measure [record::checked_codes $setup $table] $bin]
    }
    set seconds [record::transient_seconds [file join $folder run.log]]
    if {[llength $seconds] != 2} {
        error "run.log holds [llength $seconds] transients, expected 2"
    }
} message]} {
    puts stderr "ripple post: $message"
    exit 1
}

puts [format "sndr_clean_db = %.3f" $sndr(clean)]
puts [format "sndr_ripple_db = %.3f" $sndr(ripple)]
puts [format "sndr_loss_db = %.3f" [expr {$sndr(clean) - $sndr(ripple)}]]
puts [format "cpu_s = %.1f" [tcl::mathop::+ {*}$seconds]]
