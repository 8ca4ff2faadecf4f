source [file join [file dirname [info script]] record.tcl]

namespace eval converter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit_cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

    # one ngspice run in its folder, with its user and system time in cpu.txt
    variable simulate {/usr/bin/time -f "%U %S" -o cpu.txt ngspice -b deck.sp -o deck.log}

    # the synthesized logic is fed from record time 16 periods on, in the steady state; a whole
    # number of periods keeps the clock's phase
    variable logic_shift 16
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

# ngspice runs side by side, one thread each; any failure stops the bench
proc converter::run_all {names} {
    set channels {}
    foreach name $names {
        set folder [file join $::env(SIGNOFF_DIR) $name]
        set script "cd '$folder' && exec $::converter::simulate"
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
        decision_errors [record::decision_errors $folder $setup $table] \
        power_vdda [dict get [record::read_values [file join $folder adc_power.txt] power_vdda] power_vdda] \
        transient_seconds [tcl::mathfunc::max {*}[record::transient_seconds [file join $folder deck.log]]] \
        seconds [cpu_seconds $folder] \
        setup $setup \
        table $table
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
        "decision_error_flash_mv = [millivolts [dict get $result decision_errors flash]]" \
        "decision_error_sub_mv = [millivolts [dict get $result decision_errors sub]]" \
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
        "decision_error_flash_ripple_mv = [millivolts [dict get $ripple decision_errors flash]]" \
        "decision_error_sub_ripple_mv = [millivolts [dict get $ripple decision_errors sub]]" \
        [format "ripple_cpu_s = %.1f" [dict get $ripple seconds]]
}

# a corner parameter that signoff passes as SIGNOFF_<NAME>, a number of at least 0
proc converter::parameter {name} {
    set variable SIGNOFF_[string toupper $name]
    if {![info exists ::env($variable)]} {
        error "$variable is not set"
    }
    set value $::env($variable)
    if {![string is double -strict $value] || $value < 0} {
        error "$variable reads '$value'"
    }
    return $value
}

# the corner's supply ripple in volts peak to peak
proc converter::ripple_vpp {} {
    parameter ripple_vpp
}

# the power row stands at tt and 10 MS/s alone, and the logic deck costs about a tenth of a
# record, so it runs there alone
proc converter::logic_here {} {
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "SIGNOFF_CORNER is not set"
    }
    expr {$::env(SIGNOFF_CORNER) eq "tt" && [parameter fclk] == 10e6}
}

# a record's decisions from time shift on as sources at the record's own levels, through 2 kohm,
# about the on-resistance of a comparator's output NOR. Each edge is 0.2 ns long in the middle of
# the record's step in which the bit crosses vdda/2, so the bits of one strobe switch together;
# edges at the interpolated crossings cost 1.8 times the timepoints for 0.4 % of the power
# (20 MS/s record at tt)
proc converter::logic_inputs {setup table shift} {
    set high [dict get $setup vdda]
    set threshold [expr {$high / 2.0}]
    set edge 0.2e-9
    set names [dict get $table names]
    set lines {}
    foreach {stage count} {d1 6 d2 6 d3 15} {
        for {set bit 0} {$bit < $count} {incr bit} {
            set name ${stage}_$bit
            set column [lsearch -exact $names $name]
            if {$column < 0} {
                error "the record has no column $name"
            }
            set points {}
            set previous {}
            foreach row [dict get $table rows] {
                set t [expr {[lindex $row 0] - $shift}]
                set v [lindex $row $column]
                if {$t <= 0} {
                    set previous [list $t $v]
                    continue
                }
                if {$previous eq ""} {
                    error "the record starts after the logic's time zero"
                }
                lassign $previous before old
                if {[llength $points] == 0} {
                    lappend points 0 [expr {$old > $threshold ? $high : 0}]
                }
                if {($old > $threshold) != ($v > $threshold)} {
                    set crossing [expr {($before + $t) / 2.0}]
                    set start [expr {max($crossing - $edge / 2, [lindex $points end-1] + $edge / 10)}]
                    lappend points [format %.6e $start] [lindex $points end] \
                        [format %.6e [expr {$start + $edge}]] [expr {$v > $threshold ? $high : 0}]
                }
                set previous [list $t $v]
            }
            if {[llength $points] == 0} {
                error "the record ends before the logic's time zero"
            }
            lappend lines [source_line v$name ${name}_source $points] "r$name ${name}_source $name 2k"
        }
    }
    return [join $lines \n]
}

# the converter bench's clock for the given number of periods, rising at period/2 + n period with
# 1 ns edges through 50 ohm. Each edge has a breakpoint in its middle: without it ngspice's step
# control let a rising-edge flip-flop take the data that the falling-edge ones launched as the
# clock fell, in one of 16 words at tt (see the design notes)
proc converter::logic_clock {high period periods} {
    set points {0 0}
    for {set n 0} {$n < $periods} {incr n} {
        foreach {edge from to} [list [expr {($n + 0.5) * $period}] 0 $high [expr {($n + 1) * $period}] $high 0] {
            lappend points [format %.6e [expr {$edge - 0.5e-9}]] $from \
                [format %.6e $edge] [expr {($from + $to) / 2.0}] [format %.6e [expr {$edge + 0.5e-9}]] $to
        }
    }
    list "[source_line vclk clk_source $points]" "rclk clk_source clk 50"
}

# a pwl source line with its continuation lines
proc converter::source_line {name node points} {
    set text "$name $node 0 pwl("
    foreach {t v} $points {
        if {[string length [lindex [split $text \n] end]] > 90} {
            append text "\n+"
        }
        append text " $t $v"
    }
    return "$text )"
}

# the logic deck in its folder, fed from the clean record
proc converter::write_logic_deck {name clean} {
    variable logic_shift
    set setup [dict get $clean setup]
    set period [dict get $setup period]
    set shift [expr {$logic_shift * $period}]
    set table [dict get $clean table]
    set periods [expr {int(ceil(([lindex [dict get $table rows] end 0] - $shift) / $period))}]
    write_deck $name benches/logic_power.sp {}
    spit [file join $::env(SIGNOFF_DIR) $name logic_inputs.spice] [join [list \
        {*}[logic_clock [dict get $setup vdda] $period $periods] \
        [logic_inputs $setup $table $shift]] \n]\n
    return $name
}

# vddd power of the synthesized logic; its bus must carry the clean record's words over the
# deck's window
proc converter::logic_power {folder clean} {
    variable logic_shift
    set values [record::read_values [file join $folder logic_power.txt] {power_logic period from stop}]
    set setup [dict get $clean setup]
    set period [dict get $setup period]
    if {abs([dict get $values period] / $period - 1) > 1e-6} {
        error "$folder: the logic ran at a period of [dict get $values period] s, the record at $period s"
    }
    set shift [expr {$logic_shift * $period}]
    set record [dict get $clean table]
    set gates [record::read_table [file join $folder logic_record.txt]]
    set threshold [expr {[dict get $setup vddd] / 2.0}]
    set words 0
    for {set n 0} {$n < [dict get $setup samples]} {incr n} {
        set t [expr {[dict get $setup first_sample] + ($n + 3.25) * $period}]
        set here [expr {$t - $shift}]
        if {$here < [dict get $values from] || $here > [dict get $values stop]} continue
        set expected [record::bits $record [record::row_at $record $t $period] dout 10 $threshold]
        set found [record::bits $gates [record::row_at $gates $here $period] dout 10 $threshold]
        if {$found ne $expected} {
            error "$folder: the synthesized logic's bus reads {$found} at $here s where the record\
                reads {$expected} (dout0 first)"
        }
        incr words
    }
    if {$words < 16} {
        error "$folder: only $words bus words in the logic's window"
    }
    dict create power [dict get $values power_logic] words $words seconds [cpu_seconds $folder]
}

# vdda power of the clean record, with the logic's where it ran
proc converter::power_report {clean {logic {}}} {
    set vdda [dict get $clean power_vdda]
    set lines [list [format "power_vdda_mw = %.3f" [expr {1000.0 * $vdda}]]]
    if {[llength $logic] > 0} {
        set logic_power [dict get $logic power]
        lappend lines \
            [format "power_logic_mw = %.4f" [expr {1000.0 * $logic_power}]] \
            [format "power_mw = %.3f" [expr {1000.0 * ($vdda + $logic_power)}]] \
            [format "logic_cpu_s = %.1f" [dict get $logic seconds]]
    }
    return $lines
}
