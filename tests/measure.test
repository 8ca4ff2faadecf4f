package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas record.tcl]
source [file join $here cases synthetic.tcl]

proc scratch {} {
    set folder [makeDirectory scratch[incr ::scratch_count]]
    return $folder
}

proc tone {count bin amplitude {phase 0.0}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        lappend values [expr {$amplitude * sin(2 * $pi * $bin * $n / $count + $phase)}]
    }
    return $values
}

proc add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

# sndr

test sndr-known-spur {a spur 40 dB down on another bin} -body {
    set record [add [tone 64 29 100.0] [tone 64 7 1.0 0.3]]
    format %.6f [sndr::measure $record 29]
} -result 40.000000

test sndr-spur-doubled {doubling the spur costs exactly 6.02 dB} -body {
    set record [add [tone 64 29 100.0] [tone 64 7 2.0 0.3]]
    format %.3f [sndr::measure $record 29]
} -result 33.979

test sndr-dc-ignored {an offset leaves SNDR alone} -body {
    set record [lmap x [add [tone 64 29 100.0] [tone 64 7 1.0]] {expr {$x + 55.0}}]
    format %.6f [sndr::measure $record 29]
} -result 40.000000

test sndr-nyquist {a Nyquist spur is counted once} -body {
    set spur {}
    for {set n 0} {$n < 64} {incr n} {
        lappend spur [expr {$n % 2 ? -1.0 : 1.0}]
    }
    # a full-scale alternating sequence has twice the power of a sine of the same amplitude
    format %.3f [sndr::measure [add [tone 64 29 100.0] $spur] 29]
} -result 36.990

test sndr-wrong-bin {the tone on the wrong bin reads as noise} -body {
    set record [add [tone 64 29 100.0] [tone 64 7 1.0 0.3]]
    expr {[sndr::measure $record 7] < -30.0}
} -result 1

test sndr-not-power-of-two {a record of 63 samples is refused} -body {
    sndr::measure [tone 63 29 1.0] 29
} -returnCodes error -match glob -result {*power of two*}

test sndr-pure-tone {a record without noise is refused} -body {
    sndr::measure [tone 64 29 1.0] 29
} -returnCodes error -match glob -result {*unbounded*}

# rsd

test rsd-weights {each stage carries its own weight} -body {
    list [rsd::code {1 0 0 0 0 0} {1 1 1 1 1 0} {1 1 0 0 0 0 0 0 0 0 0 0 0 0 0}] \
        [rsd::code {0 0 0 0 0 0} {0 0 0 0 0 0} [lrepeat 15 0]] \
        [rsd::code {1 1 1 1 1 1} {1 1 1 1 1 1} [lrepeat 15 1]] \
        [rsd::code {1 1 1 0 0 0} {1 1 1 0 0 0} {1 1 1 1 1 1 1 1 0 0 0 0 0 0 0}]
} -result {74 0 255 128}

test rsd-bubble {a flash bubble counts as the ones it holds} -body {
    rsd::code {1 1 1 0 0 0} {1 1 1 0 0 0} {1 1 1 1 1 0 1 1 0 0 0 0 0 0 0}
} -result 127

test rsd-ideal-zero {just above zero input gives code 128} -body {
    rsd::code {*}[synthetic::decisions 1e-6]
} -result 128

test rsd-ideal-ramp {an ideal ramp gives every code once per LSB} -body {
    set lsb [expr {1.2 / 256}]
    set wrong 0
    for {set k 0} {$k < 256} {incr k} {
        set input [expr {-0.6 + ($k + 0.5) * $lsb}]
        if {[rsd::code {*}[synthetic::decisions $input]] != $k} {
            incr wrong
        }
    }
    set wrong
} -result 0

test rsd-short-word {a stage with a missing bit is refused} -body {
    rsd::code {1 1 1 0 0} {1 1 1 0 0 0} [lrepeat 15 0]
} -returnCodes error -match glob -result {d1 has 5 bits*}

test rsd-swapped-stages {swapping the stage words ruins the spectrum} -body {
    set inputs [synthetic::sine 64 29 0.59]
    set right {}
    set swapped {}
    foreach input $inputs {
        lassign [synthetic::decisions $input] d1 d2 d3
        lappend right [rsd::code $d1 $d2 $d3]
        lappend swapped [rsd::code $d2 $d1 $d3]
    }
    list [expr {[sndr::measure $right 29] > 45.0}] [expr {[sndr::measure $swapped 29] < 20.0}]
} -result {1 1}

# record

test record-codes {codes read at their own edges match the ideal converter} -body {
    set folder [scratch]
    set inputs [synthetic::sine 64 29 0.59]
    synthetic::write_record $folder $inputs
    set setup [record::read_setup [file join $folder adc_setup.txt]]
    set table [record::read_table [file join $folder adc_record.txt]]
    lassign [record::codes $setup $table] corrected bus
    set expected [lmap input $inputs {rsd::code {*}[synthetic::decisions $input]}]
    list [expr {$corrected eq $expected}] [expr {$bus eq [lmap code $expected {expr {4 * $code}}]}]
} -result {1 1}

test record-wrong-edge {a record a half period late gives other codes} -body {
    set folder [scratch]
    set inputs [synthetic::sine 64 29 0.59]
    synthetic::write_record $folder $inputs first 7.5e-8
    set setup [record::read_setup [file join $folder adc_setup.txt]]
    dict set setup first_sample 2.5e-8
    set table [record::read_table [file join $folder adc_record.txt]]
    lassign [record::codes $setup $table] corrected bus
    set expected [lmap input $inputs {rsd::code {*}[synthetic::decisions $input]}]
    expr {$corrected eq $expected}
} -result 0

test record-nearest-row {the nearest row wins whichever side it lies on} -body {
    set table [dict create names {time a} rows {{0.0 1} {1.0 2} {2.0 3}}]
    list [lindex [record::row_at $table 0.996 100.0] 1] [lindex [record::row_at $table 1.004 100.0] 1] \
        [lindex [record::row_at $table 1.996 100.0] 1]
} -result {2 2 3}

test record-truncated {a record cut short fails} -body {
    set folder [scratch]
    synthetic::write_record $folder [synthetic::sine 64 29 0.59]
    set path [file join $folder adc_record.txt]
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [join [lrange $lines 0 100] \n]
    close $handle
    set setup [record::read_setup [file join $folder adc_setup.txt]]
    record::codes $setup [record::read_table $path]
} -returnCodes error -match glob -result {*truncated*}

test record-garbled-value {a garbled number fails} -body {
    record::read_table [file join $here cases garbled_record.txt]
} -returnCodes error -match glob -result {*line 3: 'x.9' is not a number}

test record-short-row {a row with a missing column fails} -body {
    record::read_table [file join $here cases short_row_record.txt]
} -returnCodes error -match glob -result {*line 4: 2 values for 3 columns}

test record-missing-column {a record without a stage column fails} -body {
    set table [dict create names {time d1_0} rows {{0.0 0.0}}]
    record::codes [dict create period 1.0 first_sample 0.0 samples 1 signal_bin 29 vdda 1.8 vddd 1.8] $table
} -returnCodes error -match glob -result {*no recorded row*}

test record-setup-missing {a setup file without the period fails} -body {
    record::read_setup [file join $here cases setup_without_period.txt]
} -returnCodes error -match glob -result {*no 'period' line}

# converter benches

set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
source [file join $here .. meas converter.tcl]

proc run_folder {args} {
    set folder [file join [scratch] run]
    file mkdir $folder
    synthetic::write_record $folder {*}$args
    return $folder
}

test report-adc {the adc report gives SNDR, both common modes, decision errors, noise and CPU time of a clean record} -body {
    set folder [run_folder [synthetic::sine 64 29 0.59] common_mode 0.8035]
    synthetic::write_log $folder 212.5
    set report [join [converter::adc_report [converter::record $folder] 180.0] \n]
    list [regexp {sndr_db = (4[5-9]|5[0-9])\.} $report] [regexp {ocm_steady_mv = 3.50\M} $report] \
        [regexp {ocm_startup_mv = 3.50\M} $report] [regexp {noise_uv = 180.0\M} $report] \
        [regexp {\mcpu_s = 224.5\M} $report] [regexp {transient_s = 212.5\M} $report] \
        [regexp {decision_error_flash_mv = 0.00\M} $report] [regexp {decision_error_sub_mv = 0.00\M} $report]
} -result {1 1 1 1 1 1 1 1}

test report-power {the power report adds the logic's power to the record's vdda power} -body {
    set folder [run_folder [synthetic::sine 64 29 0.59] power_vdda 0.0125]
    synthetic::write_log $folder 212.5
    converter::power_report [converter::record $folder] {power 5.25e-5 words 16 seconds 12.34}
} -result {{power_vdda_mw = 12.500} {power_logic_mw = 0.0525} {power_mw = 12.553} {logic_cpu_s = 12.3}}

test report-power-vdda-alone {without a logic run the power report gives the vdda power alone} -body {
    set folder [run_folder [synthetic::sine 64 29 0.59] power_vdda 0.0125]
    synthetic::write_log $folder 212.5
    converter::power_report [converter::record $folder]
} -result {{power_vdda_mw = 12.500}}

test logic-corner {the logic runs at tt and 10 MS/s alone} -setup {
    set saved [array get ::env SIGNOFF_*]
} -body {
    set here {}
    foreach {corner fclk} {tt 10e6 tt 20e6 ss_cold 10e6 ff_cold 1e7} {
        set ::env(SIGNOFF_CORNER) $corner
        set ::env(SIGNOFF_FCLK) $fclk
        lappend here [converter::logic_here]
    }
    set here
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_CORNER) ::env(SIGNOFF_FCLK)
    array set ::env $saved
} -result {1 0 0 0}

test logic-corner-unset {a bench without its clock frequency fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_CORNER) tt
    unset -nocomplain ::env(SIGNOFF_FCLK)
} -body {
    converter::logic_here
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_CORNER)
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_FCLK is not set}

test report-power-missing {a run without its vdda power fails} -body {
    set folder [run_folder [synthetic::sine 64 29 0.59]]
    synthetic::write_log $folder 212.5
    converter::spit [file join $folder adc_power.txt] "power 0.0125\n"
    converter::record $folder
} -returnCodes error -match glob -result {*adc_power.txt: no 'power_vdda' line}

test report-cpu-missing {a run without its cpu.txt fails} -body {
    set folder [run_folder [synthetic::sine 64 29 0.59]]
    synthetic::write_log $folder 212.5
    file delete [file join $folder cpu.txt]
    converter::record $folder
} -returnCodes error -match glob -result {*cpu.txt: missing}

test report-cpu-garbled {a run whose cpu.txt holds no times fails} -body {
    set folder [run_folder [synthetic::sine 64 29 0.59]]
    synthetic::write_log $folder 212.5
    converter::spit [file join $folder cpu.txt] "Command terminated by signal 9\n"
    converter::record $folder
} -returnCodes error -match glob -result {*cpu.txt: reads 'Command terminated by signal 9'}

test report-bus-mismatch {a bus that disagrees with the corrected codes fails the run} -body {
    set folder [run_folder [synthetic::sine 64 29 0.59] bus_offset 1]
    synthetic::write_log $folder 212.5
    converter::record $folder
} -returnCodes error -match glob -result {*64 of 64 bus words differ*}

test report-missing-record {a run that left no record fails} -body {
    converter::record [scratch]
} -returnCodes error -match glob -result {*adc_setup.txt*}

test report-missing-log {a run without its transient time fails} -body {
    converter::record [run_folder [synthetic::sine 64 29 0.59]]
} -returnCodes error -match glob -result {*deck.log*}

test record-common-mode-worst {the worst common-mode error is found above and below vcm} -body {
    set results {}
    foreach offset {0.0042 -0.0042} {
        set folder [scratch]
        synthetic::write_record $folder [synthetic::sine 64 29 0.59] common_mode [expr {0.8 + $offset}]
        set setup [record::read_setup [file join $folder adc_setup.txt]]
        set table [record::read_table [file join $folder adc_record.txt]]
        lappend results [format %.4f [record::common_mode_error $setup $table]]
    }
    set results
} -result {0.0042 0.0042}

test ripple-loss {the ripple report subtracts the rippled SNDR from the clean one} -body {
    set clean_samples [synthetic::sine 64 29 0.59]
    set rippled [lmap x $clean_samples y [synthetic::sine 64 9 0.01] {expr {$x + $y}}]
    set clean [run_folder $clean_samples]
    set ripple [run_folder $rippled]
    synthetic::write_log $clean 1700.0
    synthetic::write_log $ripple 1800.0
    set clean_result [converter::record $clean]
    set report [join [converter::ripple_report $clean_result [converter::record $ripple] 0.05] \n]
    set clean_db [dict get $clean_result sndr]
    regexp {sndr_ripple_db = ([0-9.]+)} $report -> ripple_db
    regexp {sndr_loss_db = (-?[0-9.]+)} $report -> loss
    list [expr {$clean_db > 45.0}] [expr {$ripple_db < $clean_db - 3.0}] \
        [expr {abs($loss - ($clean_db - $ripple_db)) < 0.002}] [regexp {ripple_cpu_s = 1812.0\M} $report] [regexp {ripple_vpp_mv = 50.0\M} $report] \
        [regexp {decision_error_flash_ripple_mv = 0.00\M} $report] [regexp {decision_error_sub_ripple_mv = 0.00\M} $report]
} -result {1 1 1 1 1 1 1}

test ripple-unset {a corner without ripple_vpp fails the adc bench} -setup {
    set saved [array get ::env SIGNOFF_RIPPLE_VPP]
    unset -nocomplain ::env(SIGNOFF_RIPPLE_VPP)
} -body {
    converter::ripple_vpp
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_RIPPLE_VPP is not set}

test ripple-garbled {a ripple_vpp that is no voltage fails the adc bench} -setup {
    set saved [array get ::env SIGNOFF_RIPPLE_VPP]
    set ::env(SIGNOFF_RIPPLE_VPP) -0.05
} -body {
    converter::ripple_vpp
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_RIPPLE_VPP)
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_RIPPLE_VPP reads '-0.05'}

test deck-parameter-missing {a template without the parameter to set fails} -setup {
    set ::env(SIGNOFF_DIR) [scratch]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) [file join $::env(SIGNOFF_DIR) cells.spice]
    converter::spit $::env(SIGNOFF_NETLIST) ""
} -body {
    converter::write_deck adc benches/adc.sp {ripple_depth 0.05}
} -returnCodes error -match glob -result {*no '.param ripple_depth' line}

# decision errors

# an ideal record, its setup and strobe tables {lat1 lat2}, with inputs set where given
proc decision_case {changes} {
    set inputs [synthetic::sine 64 29 0.59]
    foreach {n input} $changes {
        lset inputs $n $input
    }
    set folder [scratch]
    synthetic::write_record $folder $inputs
    list [record::read_setup [file join $folder adc_setup.txt]] \
        [record::read_table [file join $folder adc_record.txt]] {*}[synthetic::strobes $inputs]
}

proc set_held {table row name value} {
    set column [lsearch -exact [dict get $table names] $name]
    set rows [dict get $table rows]
    lset rows $row $column $value
    dict set table rows $rows
}

proc errors_mv {setup table lat1 lat2} {
    lmap stage {d1 d2 d3} strobes [list $lat2 $lat1 $lat2] {
        format %.2f [expr {1000.0 * [record::decision_error $setup $table $strobes $stage]}]
    }
}

test decision-none {an ideal pipeline has no wrong decision} -body {
    errors_mv {*}[decision_case {}]
} -result {0.00 0.00 0.00}

test decision-sub1-known {SUB1 held 12.3 mV above Vref/8 where its decision says below} -body {
    lassign [decision_case {10 0.05}] setup table lat1 lat2
    errors_mv $setup $table $lat1 [set_held $lat2 10 sha 0.0873]
} -result {12.30 0.00 0.00}

test decision-sub1-strobe {the held value of the strobe before the read counts, not the next one} -body {
    lassign [decision_case {10 0.05}] setup table lat1 lat2
    errors_mv $setup $table $lat1 [set_held $lat2 11 sha 0.0873]
} -result {0.00 0.00 0.00}

test decision-flash-known {a flash input held 10.7 mV above Vref/8 where its decision says below} -body {
    # 0.625 mV at the input leaves 10 mV at MDAC2's output; the flash takes it at the next lat2
    lassign [decision_case {40 0.000625}] setup table lat1 lat2
    errors_mv $setup $table $lat1 [set_held $lat2 41 res2 0.0857]
} -result {0.00 0.00 10.70}

test decision-negative-threshold {a flash input held below -3 Vref/8 where its decision says above} -body {
    # -13.75 mV at the input leaves -220 mV at MDAC2's output
    lassign [decision_case {40 -0.01375}] setup table lat1 lat2
    errors_mv $setup $table $lat1 [set_held $lat2 41 res2 -0.2301]
} -result {0.00 0.00 5.10}

test decision-ladder {the threshold comes from the ladder's taps, not from m Vref/8} -body {
    lassign [decision_case {20 0.078}] setup table lat1 lat2
    errors_mv $setup $table $lat1 [set_held $lat2 20 ref1 0.080]
} -result {2.00 0.00 0.00}

test decision-worst-samples {the worst of two wrong decisions wins in either order} -body {
    lassign [decision_case {10 0.05 30 0.05}] setup table lat1 lat2
    set first [set_held [set_held $lat2 10 sha 0.080] 30 sha 0.084]
    set second [set_held [set_held $lat2 10 sha 0.084] 30 sha 0.080]
    list [errors_mv $setup $table $lat1 $first] [errors_mv $setup $table $lat1 $second]
} -result {{9.00 0.00 0.00} {9.00 0.00 0.00}}

test decision-worst-stages {the sub-ADC figure is the worse of SUB1 and SUB2 in either order} -setup {
    set folders {}
    foreach {sub1 sub2} {0.080 0.0840 0.084 0.0800} {
        set folder [scratch]
        set inputs [synthetic::sine 64 29 0.59]
        lset inputs 10 0.05
        lset inputs 30 0.000625
        synthetic::write_record $folder $inputs
        lassign [synthetic::strobes $inputs] lat1 lat2
        # sample 30 leaves 2.5 mV at MDAC1's output
        synthetic::write_table [file join $folder adc_strobe1.txt] [set_held $lat1 30 res1 $sub2]
        synthetic::write_table [file join $folder adc_strobe2.txt] [set_held $lat2 10 sha $sub1]
        lappend folders $folder
    }
} -body {
    lmap folder $folders {
        set setup [record::read_setup [file join $folder adc_setup.txt]]
        set errors [record::decision_errors $folder $setup [record::read_table [file join $folder adc_record.txt]]]
        format "%.2f %.2f" [expr {1000 * [dict get $errors sub]}] [expr {1000 * [dict get $errors flash]}]
    }
} -result {{9.00 0.00} {9.00 0.00}}

test decision-missing-column {a strobe table without a threshold column fails} -body {
    lassign [decision_case {}] setup table lat1 lat2
    dict set lat2 names [lreplace [dict get $lat2 names] end end ref8]
    record::decision_error $setup $table $lat2 d3
} -returnCodes error -result {the record has no column ref7}

test decision-garbled {a garbled strobe table fails} -body {
    set folder [scratch]
    synthetic::write_record $folder [synthetic::sine 64 29 0.59]
    set path [file join $folder adc_strobe1.txt]
    set text [converter::slurp $path]
    converter::spit $path [string map {" 0.075 " " 0.0x5 "} $text]
    record::read_strobes $path
} -returnCodes error -match glob -result {*line 2: '0.0x5' is not a number}

test decision-repeated-strobe {a strobe row that repeats the one before, as a failed measure leaves it, fails} -body {
    set folder [scratch]
    synthetic::write_record $folder [synthetic::sine 64 29 0.59]
    set path [file join $folder adc_strobe2.txt]
    set lines [split [string trim [converter::slurp $path]] \n]
    converter::spit $path [join [linsert $lines 5 [lindex $lines 4]] \n]
    record::read_strobes $path
} -returnCodes error -match glob -result {*does not follow*}

test decision-no-strobe {a stage read with no strobe in the half period before fails} -body {
    lassign [decision_case {}] setup table lat1 lat2
    dict set lat1 rows [lrange [dict get $lat1 rows] 0 20]
    record::decision_error $setup $table $lat1 d2
} -returnCodes error -match glob -result {no strobe in the half period before*}

test decision-missing-file {a run without its strobe tables fails} -body {
    set folder [scratch]
    synthetic::write_record $folder [synthetic::sine 64 29 0.59]
    file delete [file join $folder adc_strobe2.txt]
    converter::record $folder
} -returnCodes error -match glob -result {*adc_strobe2.txt*}

# synthesized logic

proc decision_table {rows} {
    set names {time}
    foreach {stage count} {d1 6 d2 6 d3 15} {
        for {set bit 0} {$bit < $count} {incr bit} {
            lappend names ${stage}_$bit
        }
    }
    dict create names $names rows [lmap {t v} $rows {list $t $v {*}[lrepeat 26 0.0]}]
}

proc source_line {text name} {
    regexp -line "^v$name .*\\)" [string map {"\n+" ""} $text] line
    return $line
}

test logic-edge {an edge sits in the middle of the step that crosses vdda/2, moved by the shift} -body {
    set table [decision_table {0.0 0.0 5e-9 0.0 10e-9 1.8 15e-9 1.8 20e-9 0.45}]
    set setup {vdda 1.8}
    list [source_line [converter::logic_inputs $setup $table 0.0] d1_0] \
        [source_line [converter::logic_inputs $setup $table 5e-9] d1_0]
} -result {{vd1_0 d1_0_source 0 pwl( 0 0 7.400000e-09 0 7.600000e-09 1.8 1.740000e-08 1.8 1.760000e-08 0 )}\
    {vd1_0 d1_0_source 0 pwl( 0 0 2.400000e-09 0 2.600000e-09 1.8 1.240000e-08 1.8 1.260000e-08 0 )}}

test logic-source-impedance {every decision reaches the logic through its own resistor} -body {
    set text [converter::logic_inputs {vdda 1.8} [decision_table {0.0 0.0 5e-9 1.8}] 0.0]
    list [llength [regexp -all -inline -line {^v\S+ \S+_source 0 pwl} $text]] \
        [regexp -line {^rd3_14 d3_14_source d3_14 2k$} $text]
} -result {27 1}

test logic-clock {the clock rises at period/2 and falls at a period, 1 ns edges with a breakpoint in the middle} -body {
    lassign [converter::logic_clock 1.8 1e-7 2] clock resistor
    list [string map {"\n+" ""} $clock] $resistor
} -result [list "vclk clk_source 0 pwl( 0 0 4.950000e-08 0 5.000000e-08 0.9 5.050000e-08 1.8\
    9.950000e-08 1.8 1.000000e-07 0.9 1.005000e-07 0 1.495000e-07 0 1.500000e-07 0.9 1.505000e-07 1.8\
    1.995000e-07 1.8 2.000000e-07 0.9 2.005000e-07 0 )" "rclk clk_source clk 50"]

test logic-missing-column {a record without a decision column fails} -body {
    set table [decision_table {0.0 0.0 5e-9 1.8}]
    dict set table names [lreplace [dict get $table names] end end d3_15]
    converter::logic_inputs {vdda 1.8} $table 0.0
} -returnCodes error -result {the record has no column d3_14}

test logic-late-record {a record that starts after the logic's time zero fails} -body {
    converter::logic_inputs {vdda 1.8} [decision_table {1e-6 0.0 1.005e-6 1.8}] 0.0
} -returnCodes error -result {the record starts after the logic's time zero}

# a clean record and a logic run whose bus is the record's moved by the logic's shift
proc logic_case {{flip {}}} {
    set folder [run_folder [synthetic::sine 64 29 0.59]]
    synthetic::write_log $folder 212.5
    set clean [converter::record $folder]
    set logic [file join [scratch] logic]
    file mkdir $logic
    set shift [expr {$::converter::logic_shift * 1e-7}]
    set names [dict get $clean table names]
    set columns [lmap i {0 1 2 3 4 5 6 7 8 9} {lsearch -exact $names dout$i}]
    set handle [open [file join $logic logic_record.txt] w]
    puts $handle "time [lmap i {0 1 2 3 4 5 6 7 8 9} {set x v(dout$i)}]"
    foreach row [dict get $clean table rows] {
        set t [expr {[lindex $row 0] - $shift}]
        if {$t < 0} continue
        set bus [lmap column $columns {lindex $row $column}]
        if {$flip ne "" && abs($t - $flip) < 1e-8} {
            lset bus 5 [expr {1.8 - [lindex $bus 5]}]
        }
        puts $handle "$t $bus"
    }
    close $handle
    converter::spit [file join $logic logic_power.txt] "power_logic 5.25e-05\nperiod 1e-07\nfrom 4e-07\nstop 2e-06\n"
    converter::spit [file join $logic cpu.txt] "11.0 0.5\n"
    list $logic $clean
}

test logic-power {the logic's power is read once its bus carries the record's words} -body {
    converter::logic_power {*}[logic_case]
} -result {power 5.25e-05 words 16 seconds 11.5}

test logic-bus-differs {a bus bit that differs from the record fails} -body {
    converter::logic_power {*}[logic_case 1.05e-6]
} -returnCodes error -match glob -result {*the synthesized logic's bus reads *}

test logic-missing-power {a logic run without its power fails} -body {
    lassign [logic_case] logic clean
    file delete [file join $logic logic_power.txt]
    converter::logic_power $logic $clean
} -returnCodes error -match glob -result {*logic_power.txt*}

test logic-other-period {a logic run at another clock period fails} -body {
    lassign [logic_case] logic clean
    converter::spit [file join $logic logic_power.txt] "power_logic 5.25e-05\nperiod 5e-08\nfrom 4e-07\nstop 2e-06\n"
    converter::logic_power $logic $clean
} -returnCodes error -match glob -result {*period of 5e-08 s*}

# runs side by side, with a stand-in ngspice that counts its runs

proc stub_simulator {exit_code} {
    set bin [scratch]
    set script [file join $bin ngspice]
    converter::spit $script "#!/bin/sh\necho run >> '$bin/count'\necho 'Transient analysis time = 1' > deck.log\nexit $exit_code\n"
    file attributes $script -permissions 0755
    set ::env(PATH) "$bin:$::env(PATH)"
    return $bin
}

proc stub_folders {names} {
    set ::env(SIGNOFF_DIR) [scratch]
    foreach name $names {
        file mkdir [file join $::env(SIGNOFF_DIR) $name]
    }
}

proc run_count {bin} {
    llength [split [string trim [converter::slurp [file join $bin count]]] \n]
}

test run-all-each {every named deck simulates in its own folder} -setup {
    set path $::env(PATH)
    set bin [stub_simulator 0]
    stub_folders {adc ripple}
} -body {
    converter::run_all {adc ripple}
    list [run_count $bin] [file exists [file join $::env(SIGNOFF_DIR) ripple deck.log]]
} -cleanup {
    set ::env(PATH) $path
} -result {2 1}

test run-all-failed {a failed run fails the bench after the others end} -setup {
    set path $::env(PATH)
    set bin [stub_simulator 1]
    stub_folders {adc ripple}
} -body {
    list [catch {converter::run_all {adc ripple}} message] [run_count $bin] [regexp {^adc: .*\nripple: } $message]
} -cleanup {
    set ::env(PATH) $path
} -result {1 2 1}

cleanupTests
