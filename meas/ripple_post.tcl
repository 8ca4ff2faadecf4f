source [file join [file dirname [info script]] record.tcl]

set folder $env(SIGNOFF_DIR)
if {[catch {
    set table [record::read_table [file join $folder ripple_record.txt]]
    foreach name {clean ripple} {
        set setup [record::read_setup [file join $folder ${name}_setup.txt]]
        set bin [expr {int([dict get $setup signal_bin])}]
        set sndr($name) [sndr::measure [record::checked_codes $setup $table] $bin]
    }
    set seconds [record::transient_seconds [file join $folder run.log]]
} message]} {
    puts stderr "ripple post: $message"
    exit 1
}

puts [format "sndr_clean_db = %.3f" $sndr(clean)]
puts [format "sndr_ripple_db = %.3f" $sndr(ripple)]
puts [format "sndr_loss_db = %.3f" [expr {$sndr(clean) - $sndr(ripple)}]]
puts [format "cpu_s = %.1f" [tcl::mathfunc::max {*}$seconds]]
