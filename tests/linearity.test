package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas linearity.tcl]

# a ramp file whose code k holds the hits given for it, over increasing inputs
proc ramp_file {hits} {
    set lines {}
    set input -0.61
    set code 0
    foreach count $hits {
        for {set n 0} {$n < $count} {incr n} {
            lappend lines [format "%.7f %d" $input [expr {4 * $code}]]
            set input [expr {$input + 1e-5}]
        }
        incr code
    }
    set path [makeFile {} ramp[incr ::ramp_count].txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc uniform {count} {
    lrepeat 256 $count
}

proc figures {hits} {
    set result [linearity::measure [linearity::read_codes [ramp_file $hits]]]
    list [format %.4f [dict get $result dnl_peak_lsb]] [format %.4f [dict get $result inl_peak_lsb]] \
        [dict get $result missing_codes]
}

test linearity-ideal {an ideal ramp has no dnl, inl or missing code} -body {
    figures [uniform 40]
} -result {0.0000 0.0000 0}

test linearity-wide-narrow {a code 1.5 LSB wide beside one 0.5 LSB wide} -body {
    set hits [uniform 40]
    lset hits 100 60
    lset hits 101 20
    figures $hits
} -result {0.5000 0.5000 0}

test linearity-end-codes {wide end codes are left out} -body {
    set hits [uniform 40]
    lset hits 0 400
    lset hits 255 1
    figures $hits
} -result {0.0000 0.0000 0}

test linearity-bow {codes 1 to 127 1 % wide and 128 to 254 1 % narrow bow the inl to 1.27 LSB} -body {
    set hits [uniform 100]
    for {set k 1} {$k <= 127} {incr k} {
        lset hits $k 101
    }
    for {set k 128} {$k <= 254} {incr k} {
        lset hits $k 99
    }
    figures $hits
} -result {0.0100 1.2700 0}

test linearity-bow-negative {the same bow downward reads the same magnitude} -body {
    set hits [uniform 100]
    for {set k 1} {$k <= 127} {incr k} {
        lset hits $k 99
    }
    for {set k 128} {$k <= 254} {incr k} {
        lset hits $k 101
    }
    figures $hits
} -result {0.0100 1.2700 0}

test linearity-worst-dnl-second {the larger error wins when it comes second} -body {
    set hits [uniform 40]
    lset hits 50 52
    lset hits 51 28
    lset hits 150 22
    lset hits 151 58
    lindex [figures $hits] 0
} -result 0.4500

test linearity-worst-dnl-first {the larger error wins when it comes first} -body {
    set hits [uniform 40]
    lset hits 50 22
    lset hits 51 58
    lset hits 150 52
    lset hits 151 28
    lindex [figures $hits] 0
} -result 0.4500

test linearity-missing {a code never produced is missing and reads a dnl of -1} -body {
    set hits [uniform 40]
    lset hits 77 0
    lset hits 78 80
    figures $hits
} -result {1.0000 1.0000 1}

test linearity-missing-end {a ramp that never reaches code 255 fails} -body {
    set hits [uniform 40]
    lset hits 255 0
    figures $hits
} -returnCodes error -match glob -result {*never reaches code 255*}

test linearity-coarse {a ramp of 5 hits a code fails} -body {
    figures [uniform 5]
} -returnCodes error -match glob -result {*resolve only 0.20 LSB}

test linearity-test-mode-word {a word with DOUT[1:0] set fails} -body {
    set path [makeFile "-0.61 0\n-0.60 5\n" word.txt]
    linearity::read_codes $path
} -returnCodes error -match glob -result {*DOUT\[1:0\] set*}

test linearity-garbled {a garbled line fails with its number} -body {
    linearity::read_codes [file join $here cases garbled_ramp.txt]
} -returnCodes error -match glob -result {*line 3: '-0.60998 4x'*}

test linearity-missing-file {a missing file fails} -body {
    linearity::read_codes [file join $here cases no_such_ramp.txt]
} -returnCodes error -match glob -result {*no_such_ramp.txt*}

cleanupTests
