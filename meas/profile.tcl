source [file join [file dirname [info script]] converter.tcl]

namespace eval profile {
    variable periods 10
}

# subcircuit name -> list of body lines, over every .subckt in the text
proc profile::subcircuits {text} {
    set bodies [dict create]
    set name ""
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
            set name [string tolower $found]
            dict set bodies $name {}
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && $line ne "" && ![string match {\**} $line]} {
            dict lappend bodies $name $line
        }
    }
    return $bodies
}

# mos instances, each counted once whatever its m or nf, under one subcircuit
proc profile::mos_count {bodies name {seen {}}} {
    if {$name in $seen} {
        error "subcircuit $name contains itself"
    }
    set count 0
    foreach line [dict get $bodies $name] {
        if {![regexp -nocase {^x} $line]} continue
        set words [lmap word $line {if {[string first = $word] >= 0} break; string tolower $word}]
        set model [lindex $words end]
        if {[regexp {^sky130_fd_pr__[np]fet} $model]} {
            incr count
        } elseif {[dict exists $bodies $model]} {
            incr count [mos_count $bodies $model [linsert $seen end $name]]
        }
    }
    return $count
}

# mos instances under each instance of the converter's top level
proc profile::instances {deck} {
    set text [converter::slurp $deck]
    foreach variable {SIGNOFF_NETLIST SIGNOFF_HEADER} {
        append text \n [converter::slurp $::env($variable)]
    }
    set bodies [subcircuits $text]
    if {![dict exists $bodies yanpipe]} {
        error "$deck: no yanpipe subcircuit"
    }
    set blocks [dict create]
    foreach line [dict get $bodies yanpipe] {
        if {![regexp -nocase {^x} $line]} continue
        set words [lmap word $line {if {[string first = $word] >= 0} break; string tolower $word}]
        set model [lindex $words end]
        if {[regexp {^sky130_fd_pr__[np]fet} $model]} {
            dict incr blocks [lindex $words 0]
        } elseif {[dict exists $bodies $model]} {
            dict incr blocks [lindex $words 0] [mos_count $bodies $model]
        }
    }
    return $blocks
}

# the rusage figures that the deck's log prints, by name
proc profile::usage {log} {
    set figures [dict create]
    foreach line [split [converter::slurp $log] \n] {
        if {[regexp {^(Total elapsed time \(seconds\)|Subckt and Param expansion time|Circuit Equations|Accepted timepoints|Rejected timepoints|Transient iterations|Transient load time|Transient analysis time|Total analysis time \(seconds\)) = ([-0-9.eE+]+)} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    foreach name {{Total elapsed time (seconds)} {Subckt and Param expansion time} {Circuit Equations}
            {Accepted timepoints} {Rejected timepoints} {Transient iterations} {Transient load time}
            {Transient analysis time}} {
        if {![dict exists $figures $name]} {
            error "$log: no '$name' line"
        }
    }
    return $figures
}

proc profile::run {} {
    variable periods
    converter::write_deck profile benches/adc.sp {noise_uv 0}
    set folder [file join $::env(SIGNOFF_DIR) profile]
    set deck [file join $folder deck.sp]
    set text [converter::slurp $deck]

    # a short record with the whole usage after it
    set stop "let stop = $periods * period"
    if {[regsub {let stop = [0-9]+ \* period} $text $stop text] != 1
            || [regsub {rusage trantime} $text {rusage all} text] != 1} {
        error "$deck: the control block is not the adc bench's"
    }
    converter::spit $deck $text
    converter::run_all profile

    set blocks [instances $deck]
    set usage [usage [file join $folder deck.log]]
    set total 0
    set lines {}
    dict for {block count} $blocks {
        lappend lines "mos_$block = $count"
        incr total $count
    }
    set elapsed [lindex [dict get $usage {Total elapsed time (seconds)}] end]
    set accepted [lindex [dict get $usage {Accepted timepoints}] end]
    set rejected [lindex [dict get $usage {Rejected timepoints}] end]
    set iterations [lindex [dict get $usage {Transient iterations}] end]
    set analysis [lindex [dict get $usage {Transient analysis time}] end]
    set load [lindex [dict get $usage {Transient load time}] end]
    lappend lines \
        "mos_total = $total" \
        "equations = [lindex [dict get $usage {Circuit Equations}] end]" \
        [format "accepted_per_period = %.1f" [expr {double($accepted) / $periods}]] \
        [format "rejected_per_period = %.1f" [expr {double($rejected) / $periods}]] \
        [format "iterations_per_point = %.2f" [expr {double($iterations) / ($accepted + $rejected)}]] \
        [format "expansion_s = %.2f" [lindex [dict get $usage {Subckt and Param expansion time}] end]] \
        [format "before_transient_s = %.1f" [expr {$elapsed - $analysis}]] \
        [format "transient_s = %.1f" $analysis] \
        [format "load_share_pct = %.1f" [expr {100.0 * $load / $analysis}]] \
        [format "cpu_s = %.1f" [converter::cpu_seconds $folder]]
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "run"} {
        puts stderr "usage: tclsh meas/profile.tcl run"
        exit 2
    }
    if {[catch {profile::run} lines]} {
        puts stderr "profile bench: $lines"
        exit 1
    }
    puts [join $lines \n]
}
