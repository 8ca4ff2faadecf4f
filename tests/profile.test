package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas profile.tcl]

proc case_copy {name {edit {}}} {
    set text [converter::slurp [file join $::here cases $name]]
    if {[llength $edit] == 2} {
        set text [string map $edit $text]
    }
    set path [makeFile {} $name.[incr ::profile_count]]
    converter::spit $path $text
    return $path
}

test profile-usage {the rusage lines of a transient are read by name} -body {
    set usage [profile::usage [case_copy profile_usage.log]]
    list [dict get $usage {Circuit Equations}] [dict get $usage {Accepted timepoints}] \
        [dict get $usage {Transient analysis time}]
} -result {10536 3489 175.833}

test profile-usage-missing {a log without its accepted time points fails} -body {
    profile::usage [case_copy profile_usage.log {{Accepted timepoints} {Accepted points}}]
} -returnCodes error -match glob -result {*no 'Accepted timepoints' line}

test profile-instances {mos instances counted once each, through the hierarchy and continuation lines} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_NETLIST) [case_copy profile_cells.spice]
    set ::env(SIGNOFF_HEADER) [makeFile {* header} header.spice]
} -body {
    profile::instances [makeFile {title} deck.sp]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER)
    array set ::env $saved
} -result {x1 2 x2 2 xn3 1}

test profile-no-top {a netlist without the converter fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_NETLIST) [case_copy profile_cells.spice {yanpipe other}]
    set ::env(SIGNOFF_HEADER) [makeFile {* header} header.spice]
} -body {
    profile::instances [makeFile {title} deck.sp]
} -cleanup {
    unset ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER)
    array set ::env $saved
} -returnCodes error -match glob -result {*no yanpipe subcircuit}

cleanupTests
