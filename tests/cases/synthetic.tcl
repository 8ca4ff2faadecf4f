# ideal converter and record writer for the measurement tests

namespace eval synthetic {
    variable vref 0.6
}

proc synthetic::thermometer {input thresholds} {
    lmap threshold $thresholds {expr {$input > $threshold ? 1 : 0}}
}

# stage inputs and raw decisions of an ideal pipeline for one differential input in volts
proc synthetic::pipeline {input} {
    variable vref
    set stage {}
    foreach m {-5 -3 -1 1 3 5} {
        lappend stage [expr {$m * $vref / 8.0}]
    }
    set flash {}
    for {set m -7} {$m <= 7} {incr m} {
        lappend flash [expr {$m * $vref / 8.0}]
    }
    set d1 [thermometer $input $stage]
    set res1 [expr {4.0 * $input - ([rsd::ones $d1] - 3) * $vref}]
    set d2 [thermometer $res1 $stage]
    set res2 [expr {4.0 * $res1 - ([rsd::ones $d2] - 3) * $vref}]
    set d3 [thermometer $res2 $flash]
    list [list $input $res1 $res2] [list $d1 $d2 $d3]
}

proc synthetic::decisions {input} {
    lindex [pipeline $input] 1
}

# the strobe tables of an ideal pipeline, 2 ns after each strobe's clock edge, with nominal
# thresholds: {lat1 lat2}, each a table as record::read_table gives it
proc synthetic::strobes {inputs {period 1e-7} {first 2.5e-8}} {
    variable vref
    set references {}
    for {set m 1} {$m <= 7} {incr m} {
        lappend references [expr {$m * $vref / 8.0}]
    }
    set names {time sha res1 res2 ref1 ref2 ref3 ref4 ref5 ref6 ref7}
    set held [lmap input $inputs {lindex [pipeline $input] 0}]
    lappend held {0.0 0.0 0.0}
    set lat1 {}
    set lat2 {}
    set before {0.0 0.0 0.0}
    set n 0
    foreach now $held {
        # sub1 takes this sample, the flash the one before
        set t [expr {$first + ($n + 0.5) * $period + 2e-9}]
        lappend lat2 [list $t [lindex $now 0] [lindex $before 1] [lindex $before 2] {*}$references]
        if {$n < [llength $inputs]} {
            set t [expr {$first + ($n + 1.0) * $period + 2e-9}]
            lappend lat1 [list $t [lindex $now 0] [lindex $now 1] [lindex $before 2] {*}$references]
        }
        set before $now
        incr n
    }
    list [dict create names $names rows $lat1] [dict create names $names rows $lat2]
}

proc synthetic::write_table {path table} {
    set handle [open $path w]
    puts $handle [dict get $table names]
    foreach row [dict get $table rows] {
        puts $handle $row
    }
    close $handle
}

proc synthetic::sine {count bin amplitude} {
    set pi [expr {acos(-1)}]
    set inputs {}
    for {set n 0} {$n < $count} {incr n} {
        lappend inputs [expr {$amplitude * sin(2 * $pi * $bin * $n / $count + 0.4)}]
    }
    return $inputs
}

# a record on the deck's grid of period/20; outside its valid window each stage shows
# the next sample's decisions, so a read on the wrong edge gives a wrong code
proc synthetic::write_record {folder inputs args} {
    set options [dict merge {period 1e-7 first 2.5e-8 vdda 1.8 vddd 1.8 bus_offset 0 common_mode 0.8 name adc_record.txt
        power_vdda 0.0125} $args]
    dict with options {}
    set count [llength $inputs]
    set raw [lmap input $inputs {decisions $input}]
    lappend raw {*}[lrepeat 4 [decisions 0.0]]

    write_setup [file join $folder adc_setup.txt] $period $first $count $vdda $vddd
    lassign [strobes $inputs $period $first] lat1 lat2
    write_table [file join $folder adc_strobe1.txt] $lat1
    write_table [file join $folder adc_strobe2.txt] $lat2
    set handle [open [file join $folder adc_power.txt] w]
    puts $handle "power_vdda $power_vdda"
    close $handle

    set header time
    foreach {prefix width} {d1_ 6 d2_ 6 d3_ 15 dout 10} {
        for {set i 0} {$i < $width} {incr i} {
            lappend header v(xdut.$prefix$i)
        }
    }
    lappend header v(xdut.shap) v(xdut.shan) v(xdut.res1p) v(xdut.res1n) v(xdut.res2p) v(xdut.res2n) v(vcm)
    set handle [open [file join $folder $name] w]
    puts $handle $header
    set last [expr {20 * ($count + 4)}]
    for {set step 0} {$step < $last} {incr step} {
        set t [expr {$first + $step * $period / 20.0}]
        set row [list $t]

        # stage k of sample n is valid from n + k/2 to n + k/2 + 1 periods
        foreach stage {0 1 2} {
            set age [expr {$step / 20.0 - ($stage + 1) / 2.0}]
            set n [expr {int(floor($age))}]
            if {$n < 0} {set n 0}
            set bits [lindex $raw $n $stage]
            foreach bit $bits {
                lappend row [expr {$bit ? $vdda : 0.0}]
            }
        }

        # bus word of sample n from three periods after it was sampled
        set n [expr {int(floor($step / 20.0)) - 3}]
        if {$n < 0} {set n 0}
        set code [expr {4 * ([rsd::code {*}[lindex $raw $n]] + $bus_offset)}]
        for {set i 0} {$i < 10} {incr i} {
            lappend row [expr {($code >> $i) & 1 ? $vddd : 0.0}]
        }
        foreach sign {1 -1 1 -1 1 -1} {
            lappend row [expr {$common_mode + $sign * 0.1}]
        }
        lappend row 0.8
        puts $handle $row
    }
    close $handle
}

proc synthetic::write_setup {path period first count {vdda 1.8} {vddd 1.8}} {
    set handle [open $path w]
    puts $handle "period $period\nfirst_sample $first\nsamples $count\nsignal_bin 29\nvdda $vdda\nvddd $vddd"
    close $handle
}

# a run's log, with its transient times, and its cpu.txt at 12 s more than the last of them
proc synthetic::write_log {folder args} {
    set handle [open [file join $folder deck.log] w]
    puts $handle "Circuit: adc"
    foreach seconds $args {
        puts $handle "Total analysis time (seconds) = [expr {$seconds + 0.5}]"
        puts $handle "Transient analysis time = $seconds"
    }
    close $handle
    set handle [open [file join $folder cpu.txt] w]
    puts $handle "[expr {[lindex $args end] + 10.0}] 2.00"
    close $handle
}
