namespace eval rsd {
    namespace export ones code
}

# number of asserted bits in a thermometer word; bubbles count as they fall
proc rsd::ones {bits} {
    set count 0
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "decision bit '$bit' is neither 0 nor 1"
        }
        incr count $bit
    }
    return $count
}

# corrected 8-bit code of one sample from its three stages' raw decisions
proc rsd::code {d1 d2 d3} {
    foreach {name bits width} [list d1 $d1 6 d2 $d2 6 d3 $d3 15] {
        if {[llength $bits] != $width} {
            error "$name has [llength $bits] bits, expected $width"
        }
    }
    expr {32 * [ones $d1] + 8 * [ones $d2] + [ones $d3]}
}
