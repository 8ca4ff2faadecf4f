source [file join [file dirname [info script]] converter.tcl]

namespace eval noise {}

# name = value lines of an ngspice log or print file
proc noise::read_values {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][^\s=]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc noise::figure {values name path} {
    if {![dict exists $values $name]} {
        error "$path: no '$name'"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "$path: '$name' reads '$value'"
    }
    return $value
}

# squared output noise of every generator in a noise summary, with the generators
# of the blocks in skip left out; a negative generator prints as nan and is counted
proc noise::shares {path skip} {
    set values [read_values $path]
    set total [figure $values onoise_total $path]
    set entries [dict create]
    dict for {name value} $values {
        if {[regexp {^onoise_total[._](.+)$} $name -> rest]} {
            dict set entries $rest $value
        }
    }
    if {[dict size $entries] == 0} {
        error "$path: no generator summary"
    }

    # device totals repeat their own parts, so only the parts are summed
    set kept 0.0
    set skipped 0.0
    set negative 0
    dict for {name value} $entries {
        if {![regexp {^(.+)[._][^._]+$} $name -> parent] || ![dict exists $entries $parent]} {
            continue
        }
        if {[string match -nocase *nan* $value]} {
            incr negative
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: '$name' reads '$value'"
        }
        set block [lindex [split $name .] 1]
        if {$block in $skip} {
            set skipped [expr {$skipped + $value * $value}]
        } else {
            set kept [expr {$kept + $value * $value}]
        }
    }
    if {$kept <= 0.0} {
        error "$path: no generator reaches the output"
    }
    return [dict create total [expr {$total * $total}] kept $kept skipped $skipped negative $negative]
}

# name = value lines of several logs together
proc noise::read_logs {logs} {
    set values [dict create]
    foreach log $logs {
        set values [dict merge $values [read_values $log]]
    }
    return $values
}

# input-referred figures of one run of benches/noise.sp in folder, with the kT/C figures of
# benches/noise_probes.sp among the logs, in uV rms
proc noise::figures {folder logs} {
    set values [read_logs $logs]
    set log [join $logs ", "]
    set figures [dict create]
    foreach name {sha_track_uv mdac1_sample_uv mdac2_sample_uv} {
        dict set figures $name [figure $values $name $log]
    }

    # each stage's own sampling switches are in its kT/C figure
    set hold [shares [file join $folder noise_hold.txt] {xmdac1}]
    set amplify [shares [file join $folder noise_amp.txt] {xmdac2}]
    dict set figures sha_hold_uv [expr {1e6 * sqrt([dict get $hold kept])}]
    dict set figures mdac1_amp_uv [expr {1e6 * sqrt([dict get $amplify kept]) / 4.0}]
    dict set figures negative_generators [expr {[dict get $hold negative] + [dict get $amplify negative]}]

    set sum 0.0
    foreach name {sha_track_uv sha_hold_uv mdac1_sample_uv mdac1_amp_uv mdac2_sample_uv} {
        set sum [expr {$sum + [dict get $figures $name] ** 2}]
    }
    dict set figures input_noise_uv [expr {sqrt($sum)}]
    return $figures
}

# the figures that the two noise decks echo into their logs
set noise::deck_figures {
    res_noise_ratio res_noise_ratio_clkgen switch_noise_ratio_top switch_noise_ratio_signal
    c_sha_ff c_unit_ff amp_sim_uv hold_sim_uv
}

# the noise decks' own figures and the input-referred ones of one run, in that order
proc noise::bench_figures {folder logs} {
    set values [read_logs $logs]
    set figures [dict create]
    foreach name $::noise::deck_figures {
        dict set figures $name [figure $values $name [join $logs ", "]]
    }
    return [dict merge $figures [figures $folder $logs]]
}

# the noise decks at the corner of the adc bench, in $SIGNOFF_DIR: the figures of
# noise::bench_figures and the decks' cpu_s
proc noise::run {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "noise: $name is not set"
        }
    }
    converter::write_deck noise benches/noise.sp {}
    converter::write_deck noise_probes benches/noise_probes.sp {}
    converter::run_all {noise noise_probes}
    set folder [file join $::env(SIGNOFF_DIR) noise]
    set probes [file join $::env(SIGNOFF_DIR) noise_probes]
    set figures [bench_figures $folder [list [file join $folder deck.log] [file join $probes deck.log]]]
    dict set figures cpu_s [expr {[converter::cpu_seconds $folder] + [converter::cpu_seconds $probes]}]
    return $figures
}

# name = value lines of the figures, cpu_s under the name noise_cpu_s
proc noise::report {figures} {
    set lines {}
    dict for {name value} $figures {
        switch -- $name {
            negative_generators {lappend lines "$name = $value"}
            cpu_s {lappend lines [format "noise_cpu_s = %.1f" $value]}
            default {lappend lines [format "%s = %.2f" $name $value]}
        }
    }
    return $lines
}
