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

test report-adc {the adc report gives SNDR, both common modes, noise and CPU time of a clean record} -body {
    set folder [run_folder [synthetic::sine 64 29 0.59] common_mode 0.8035]
    synthetic::write_log $folder 212.5
    set report [join [converter::adc_report [converter::record $folder] 180.0] \n]
    list [regexp {sndr_db = (4[5-9]|5[0-9])\.} $report] [regexp {ocm_steady_mv = 3.50\M} $report] \
        [regexp {ocm_startup_mv = 3.50\M} $report] [regexp {noise_uv = 180.0\M} $report] \
        [regexp {\mcpu_s = 224.5\M} $report] [regexp {transient_s = 212.5\M} $report]
} -result {1 1 1 1 1 1}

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
        [expr {abs($loss - ($clean_db - $ripple_db)) < 0.002}] [regexp {ripple_cpu_s = 1812.0\M} $report] [regexp {ripple_vpp_mv = 50.0\M} $report]
} -result {1 1 1 1 1}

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

# shared runs, with a stand-in ngspice that counts its runs

proc stub_simulator {exit_code} {
    set bin [scratch]
    set script [file join $bin ngspice]
    converter::spit $script "#!/bin/sh\necho run >> '$bin/count'\necho 'Transient analysis time = 1' > deck.log\necho data > out.txt\nexit $exit_code\n"
    file attributes $script -permissions 0755
    set ::env(PATH) "$bin:$::env(PATH)"
    return $bin
}

proc bench_folder {root bench header} {
    set folder [file join $root spec $bench tt]
    file mkdir [file join $folder clean]
    converter::spit [file join $folder header.spice] "* The cells of bench $bench\n$header\n"
    converter::spit [file join $folder cells.spice] "* The cells of bench $bench\n.subckt x a\n.ends\n"
    converter::spit [file join $folder clean deck.sp] "title\n.include $folder/header.spice\n.include $folder/cells.spice\n.end\n"
    return $folder
}

proc shared_run {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    converter::run_all clean clean
}

proc run_count {bin} {
    llength [split [string trim [converter::slurp [file join $bin count]]] \n]
}

test shared-run-once {two benches with the same deck at one corner simulate it once} -setup {
    set path $::env(PATH)
    set bin [stub_simulator 0]
    set root [scratch]
} -body {
    shared_run [bench_folder $root adc ".temp 27"]
    set second [bench_folder $root noise ".temp 27"]
    shared_run $second
    list [run_count $bin] [converter::slurp [file join $second clean out.txt]]
} -cleanup {
    set ::env(PATH) $path
} -result [list 1 "data\n"]

test shared-run-other-corner {a header that differs beyond its comments simulates again} -setup {
    set path $::env(PATH)
    set bin [stub_simulator 0]
    set root [scratch]
} -body {
    shared_run [bench_folder $root adc ".temp 27"]
    shared_run [bench_folder $root noise ".temp -20"]
    run_count $bin
} -cleanup {
    set ::env(PATH) $path
} -result 2

test shared-run-failed {a failed run fails its bench and leaves nothing for the next} -setup {
    set path $::env(PATH)
    set bin [stub_simulator 1]
    set root [scratch]
} -body {
    set first [catch {shared_run [bench_folder $root adc ".temp 27"]}]
    set second [catch {shared_run [bench_folder $root noise ".temp 27"]}]
    list $first $second [run_count $bin]
} -cleanup {
    set ::env(PATH) $path
} -result {1 1 2}

cleanupTests
