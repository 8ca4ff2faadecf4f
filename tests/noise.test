package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas noise.tcl]

# a run folder holding the three case files, with one of them changed or left out
proc noise_case {{drop {}} {edit {}}} {
    set folder [makeDirectory noise[incr ::noise_count]]
    foreach {case name} {noise_hold.txt noise_hold.txt noise_amp.txt noise_amp.txt noise_run.log run.log} {
        if {$name eq $drop} continue
        set handle [open [file join $::here cases $case] r]
        set text [read $handle]
        close $handle
        if {[llength $edit] == 3 && [lindex $edit 0] eq $name} {
            set text [string map [lrange $edit 1 2] $text]
        }
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

proc case_figures {folder} {
    noise::figures $folder [file join $folder run.log]
}

test noise-known-sum {parts summed once, each stage's own block left out, nan counted} -body {
    set figures [case_figures [noise_case]]
    list [format %.4f [dict get $figures sha_hold_uv]] [format %.4f [dict get $figures mdac1_amp_uv]] \
        [dict get $figures negative_generators] [format %.3f [dict get $figures input_noise_uv]]
} -result {5.4772 2.0000 1 143.732}

test noise-missing-summary {a run without the amplify summary fails} -body {
    case_figures [noise_case noise_amp.txt]
} -returnCodes error -match glob -result {*noise_amp.txt: missing}

test noise-missing-figure {a log without the mdac2 kT/C figure fails} -body {
    case_figures [noise_case {} {run.log {mdac2_sample_uv = 25} {}}]
} -returnCodes error -match glob -result {*no 'mdac2_sample_uv'}

test noise-garbled-generator {a generator that is not a number fails} -body {
    case_figures [noise_case {} {noise_hold.txt {.id = 3.0e-06} {.id = 3.0e-0x}}]
} -returnCodes error -match glob -result {*reads '3.0e-0x'}

test noise-no-total {a summary without its total fails} -body {
    case_figures [noise_case {} {noise_amp.txt {onoise_total = 2.1540659228e-05} {}}]
} -returnCodes error -match glob -result {*no 'onoise_total'}

test noise-bench-figures {the pre-run gives the decks' own figures, then the input-referred ones} -body {
    set folder [noise_case]
    file copy -force [file join $::here cases noise_bench_run.log] [file join $folder run.log]
    set figures [noise::bench_figures $folder [file join $folder run.log]]
    list [lrange [dict keys $figures] 0 2] [dict get $figures hold_sim_uv] \
        [format %.3f [dict get $figures input_noise_uv]]
} -result {{res_noise_ratio res_noise_ratio_clkgen switch_noise_ratio_top} 40 143.732}

test noise-bench-missing-figure {a log without one of the decks' own figures fails the pre-run} -body {
    set folder [noise_case]
    file copy -force [file join $::here cases noise_bench_run.log] [file join $folder run.log]
    set handle [open [file join $folder run.log] r]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle [string map {{hold_sim_uv = 40} {}} $text]
    close $handle
    noise::bench_figures $folder [file join $folder run.log]
} -returnCodes error -match glob -result {*no 'hold_sim_uv'}

test noise-two-logs {the kT/C figures of the probe deck join the frame deck's summaries} -body {
    set folder [noise_case]
    set text [converter::slurp [file join $::here cases noise_bench_run.log]]
    set probes {}
    set frame {}
    foreach line [split $text \n] {
        if {[regexp {^(amp|hold)_sim_uv} $line]} {
            lappend frame $line
        } else {
            lappend probes $line
        }
    }
    converter::spit [file join $folder run.log] [join $frame \n]
    converter::spit [file join $folder probes.log] [join $probes \n]
    set figures [noise::bench_figures $folder [list [file join $folder run.log] [file join $folder probes.log]]]
    list [dict get $figures amp_sim_uv] [dict get $figures c_sha_ff] [format %.3f [dict get $figures input_noise_uv]]
} -result {30 1500 143.732}

test noise-report {the adc bench prints every figure, the decks' cpu_s as noise_cpu_s} -body {
    noise::report {res_noise_ratio 1.0042 negative_generators 3 input_noise_uv 326.874 cpu_s 36.54}
} -result {{res_noise_ratio = 1.00} {negative_generators = 3} {input_noise_uv = 326.87} {noise_cpu_s = 36.5}}

test noise-no-environment {the pre-run fails outside signoff} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
} -body {
    noise::run
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set}

cleanupTests
