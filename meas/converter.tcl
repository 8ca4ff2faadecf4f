source [file join [file dirname [info script]] record.tcl]

namespace eval converter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

    # one ngspice run in its folder, with its user and system time in cpu.txt
    variable simulate {/usr/bin/time -f "%U %S" -o cpu.txt ngspice -b deck.sp -o deck.log}
}

proc converter::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc converter::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# a project file with its own .include $ROOT/... lines written in place
proc converter::expand {path} {
    variable root
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> relative]} {
            lappend lines "* from $relative" [expand [file join $root $relative]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# standard cells that the deck instantiates and the netlist does not define
proc converter::standard_cells {text netlist} {
    variable kit_cells
    set wanted [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $text]]
    set defined [regexp -all -inline -line {^\.subckt\s+(\S+)} [slurp $netlist]]
    set defined [lmap {line name} $defined {set name}]
    set library [slurp $kit_cells]
    set cells {}
    foreach name $wanted {
        if {$name in $defined} continue
        set start [string first "\n.subckt $name " $library]
        if {$start < 0} {
            error "standard cell $name is not in the kit's library"
        }
        set stop [string first "\n.ends" $library $start]
        lappend cells [string range $library $start+1 $stop+5]
    }
    return [join $cells \n]
}

# writes deck.sp in its own folder under the run folder, from a template deck with its .param lines set
proc converter::write_deck {name template values} {
    variable root
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set body [expand [file join $root $template]]
    foreach {parameter value} $values {
        set pattern "(?n)^\\.param $parameter = .*$"
        if {![regexp $pattern $body]} {
            error "$template has no '.param $parameter' line"
        }
        regsub $pattern $body ".param $parameter = $value" body
    }

    # the logic's compiled image is reached through a short relative name, as d_cosim needs
    set image [file join $root build logic rsd_logic.vvp]
    if {![file exists $image]} {
        error "$image is not built"
    }
    file delete [file join $folder rsd_logic.vvp]
    file link -symbolic [file join $folder rsd_logic.vvp] $image
    set body [string map [list {$ROOT/build/logic/rsd_logic.vvp} ./rsd_logic.vvp] $body]

    set title [lindex [split $body \n] 0]
    set rest [join [lrange [split $body \n] 1 end] \n]
    set deck [join [list $title \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [standard_cells $body $::env(SIGNOFF_NETLIST)] \
        $rest] \n]
    spit [file join $folder deck.sp] $deck
    return $name
}

# ngspice runs side by side, one thread each; any failure stops the bench. A name in shared
# runs at most once for all benches of one signoff run that write the same deck
proc converter::run_all {names {shared {}}} {
    set channels {}
    foreach name $names {
        set folder [file join $::env(SIGNOFF_DIR) $name]
        if {$name in $shared} {
            set script [shared_script $folder [record_store $name]]
        } else {
            set script "cd '$folder' && exec $::converter::simulate"
        }
        lappend channels $name [open "|[list sh -c $script] 2>@1" r]
    }
    set failed {}
    foreach {name channel} $channels {
        read $channel
        if {[catch {close $channel} message]} {
            lappend failed "$name: $message"
        }
        set log [file join $::env(SIGNOFF_DIR) $name deck.log]
        if {![file exists $log]} {
            lappend failed "$name: no deck.log"
            continue
        }
        if {[regexp -line {^.*(Error|error:|ERROR).*$} [slurp $log] line]} {
            lappend failed "$name: $line"
        }
    }
    if {[llength $failed] > 0} {
        error [join $failed \n]
    }
}

# a deck's text with the header and netlist written in, their comment lines left out, and the
# run folder's own path taken out; the rsd logic image stands as its own text
proc converter::deck_key {folder} {
    set text [slurp [file join $folder deck.sp]]
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set path $::env($variable)
        set lines {}
        foreach line [split [slurp $path] \n] {
            if {![string match {\**} [string trimleft $line]]} {
                lappend lines $line
            }
        }
        set text [string map [list $path [join $lines \n]] $text]
    }
    set image [file join $folder rsd_logic.vvp]
    if {[file exists $image]} {
        append text \n [slurp $image]
    }
    set text [string map [list $::env(SIGNOFF_DIR) {}] $text]
    spit [file join $folder key.txt] $text
    set sum [exec sha256sum [file join $folder key.txt]]
    file delete [file join $folder key.txt]
    return [lindex $sum 0]
}

# the noise bench and the adc bench of one corner both need the noise decks; the folder is
# under the signoff run's own, which every run empties first
proc converter::record_store {name} {
    set folder [file join $::env(SIGNOFF_DIR) $name]
    set bench_corner [file dirname [file dirname $::env(SIGNOFF_DIR)]]
    if {[file tail $bench_corner] eq "spec"} {
        set root [file join [file dirname $bench_corner] records]
    } else {
        set root [file join $::env(SIGNOFF_DIR) records]
    }
    set store [file join $root [deck_key $folder]]
    file mkdir $store
    return $store
}

# under the store's lock, the first bench simulates and leaves its files; a later one copies them
proc converter::shared_script {folder store} {
    string map [list @folder@ $folder @store@ $store @simulate@ $::converter::simulate] {
        exec flock '@store@/lock' sh -c '
            cd "@folder@" || exit 1
            if [ -f "@store@/done" ]; then
                for file in "@store@"/*; do
                    case "${file##*/}" in lock|done) ;; *) cp -p "$file" . || exit 1 ;; esac
                done
            else
                @simulate@ || exit 1
                for file in *; do
                    case "$file" in deck.sp|rsd_logic.vvp) ;; *) cp -p "$file" "@store@/" || exit 1 ;; esac
                done
                touch "@store@/done"
            fi'
    }
}

# samples 0 to 7 hold the start-up after reset, 16 onwards the steady state
proc converter::record {folder} {
    set setup [record::read_setup [file join $folder adc_setup.txt]]
    set table [record::read_table [file join $folder adc_record.txt]]
    set codes [record::checked_codes $setup $table]
    dict create \
        sndr [sndr::measure $codes [expr {int([dict get $setup signal_bin])}]] \
        codes $codes \
        startup_cm [record::common_mode_error $setup $table 0 7] \
        steady_cm [record::common_mode_error $setup $table 16] \
        transient_seconds [tcl::mathfunc::max {*}[record::transient_seconds [file join $folder deck.log]]] \
        seconds [cpu_seconds $folder]
}

# user and system time of the folder's ngspice run, as /usr/bin/time wrote it
proc converter::cpu_seconds {folder} {
    set path [file join $folder cpu.txt]
    if {![file readable $path]} {
        error "$path: missing"
    }
    set words [split [string trim [lindex [split [string trim [slurp $path]] \n] end]]]
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]]} {
        error "$path: reads '[string trim [slurp $path]]'"
    }
    expr {[lindex $words 0] + [lindex $words 1]}
}

proc converter::millivolts {volts} {
    format %.2f [expr {1000.0 * $volts}]
}

proc converter::adc_report {result noise} {
    set codes [dict get $result codes]
    list \
        [format "sndr_db = %.3f" [dict get $result sndr]] \
        "code_min = [tcl::mathfunc::min {*}$codes]" \
        "code_max = [tcl::mathfunc::max {*}$codes]" \
        "ocm_steady_mv = [millivolts [dict get $result steady_cm]]" \
        "ocm_startup_mv = [millivolts [dict get $result startup_cm]]" \
        [format "noise_uv = %.1f" $noise] \
        [format "cpu_s = %.1f" [dict get $result seconds]] \
        [format "transient_s = %.1f" [dict get $result transient_seconds]]
}

proc converter::ripple_report {clean ripple vpp} {
    list \
        [format "ripple_vpp_mv = %.1f" [expr {1000.0 * $vpp}]] \
        [format "sndr_ripple_db = %.3f" [dict get $ripple sndr]] \
        [format "sndr_loss_db = %.3f" [expr {[dict get $clean sndr] - [dict get $ripple sndr]}]] \
        "ocm_ripple_mv = [millivolts [dict get $ripple steady_cm]]" \
        [format "ripple_cpu_s = %.1f" [dict get $ripple seconds]]
}

# the corner's supply ripple in volts peak to peak
proc converter::ripple_vpp {} {
    if {![info exists ::env(SIGNOFF_RIPPLE_VPP)]} {
        error "SIGNOFF_RIPPLE_VPP is not set"
    }
    set vpp $::env(SIGNOFF_RIPPLE_VPP)
    if {![string is double -strict $vpp] || $vpp < 0} {
        error "SIGNOFF_RIPPLE_VPP reads '$vpp'"
    }
    return $vpp
}
