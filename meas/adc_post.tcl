source [file join [file dirname [info script]] record.tcl]

set folder $env(SIGNOFF_DIR)
if {[catch {
    set setup [record::read_setup [file join $folder adc_setup.txt]]
    set table [record::read_table [file join $folder adc_record.txt]]
    lassign [record::codes $setup $table] corrected bus
} message]} {
    puts stderr "adc post: $message"
    exit 1
}

# the bus must carry the corrected code on its top eight bits
set errors 0
foreach code $corrected word $bus {
    if {$word != 4 * $code} {
        incr errors
    }
}
if {$errors > 0} {
    puts stderr "adc post: $errors of [llength $corrected] bus words differ from the corrected codes"
    puts stderr "corrected: $corrected"
    puts stderr "bus/4:     [lmap word $bus {expr {$word / 4.0}}]"
    exit 1
}

set result [sndr::measure $corrected [expr {int([dict get $setup signal_bin])}]]
puts [format "sndr_db = %.3f" $result]
puts [format "code_min = %d" [tcl::mathfunc::min {*}$corrected]]
puts [format "code_max = %d" [tcl::mathfunc::max {*}$corrected]]
