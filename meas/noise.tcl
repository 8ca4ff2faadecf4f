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

# the noise decks at the corner of a command bench, in $SIGNOFF_DIR: input_noise_uv and the
# decks' cpu_s
proc noise::input_uv {} {
    set figures [run]
    list [dict get $figures input_noise_uv] [dict get $figures cpu_s]
}

# runs the deck, or copies its files where another bench of the same corner ran it;
# returns the figures of noise::figures, or with all true those of noise::bench_figures
proc noise::run {{all false}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "noise: $name is not set"
        }
    }
    converter::write_deck noise benches/noise.sp {}
    converter::write_deck noise_probes benches/noise_probes.sp {}
    converter::run_all {noise noise_probes} {noise noise_probes}
    set folder [file join $::env(SIGNOFF_DIR) noise]
    set logs [list [file join $folder deck.log] [file join $::env(SIGNOFF_DIR) noise_probes deck.log]]
    set figures [expr {$all ? [bench_figures $folder $logs] : [figures $folder $logs]}]
    dict set figures cpu_s [expr {[converter::cpu_seconds $folder]
        + [converter::cpu_seconds [file join $::env(SIGNOFF_DIR) noise_probes]]}]
    return $figures
}

proc noise::print {figures {names {}}} {
    dict for {name value} $figures {
        if {[llength $names] > 0 && $name ni $names} {
            continue
        }
        if {$name eq "negative_generators"} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.2f" $name $value]
        }
    }
}

# the noise command bench: shares the deck with the converter benches of its corner and
# prints the deck's figures with the input-referred ones
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] ne "run"} {
            error "usage: tclsh meas/noise.tcl run"
        }
        set figures [noise::run true]
    } message]} {
        puts stderr "noise: $message"
        exit 1
    }
    noise::print $figures
}
