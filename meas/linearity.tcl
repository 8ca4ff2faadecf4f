namespace eval linearity {
    namespace export read_codes measure

    # fewer hits a code than this cannot resolve 0.1 LSB
    variable least_hits 10
}

# codes of a normal-mode ramp file: one line a conversion, an input in volts and the bus word,
# which carries the code on DOUT[9:2] with DOUT[1:0] = 0
proc linearity::read_codes {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields input word
        if {[llength $fields] != 2 || ![string is double -strict $input]
                || ![string is integer -strict $word] || $word < 0 || $word > 1023} {
            error "$path line $number: '$line' is not an input and a bus word"
        }
        if {$word % 4 != 0} {
            error "$path line $number: bus word $word has DOUT\[1:0\] set, so it is no normal-mode code"
        }
        lappend codes [expr {$word / 4}]
    }
    if {[llength $codes] == 0} {
        error "$path: no conversions"
    }
    return $codes
}

# DNL, INL and missing codes from the code histogram of a linear ramp that overdrives both
# ends. The end codes 0 and 255 are left out, so each width is its hits over the mean of
# codes 1 to 254, and the INL is taken at every transition against the end-point line
# through the lower edge of code 1 and the upper edge of code 254.
proc linearity::measure {codes} {
    variable least_hits
    set hits [lrepeat 256 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "code '$code' is not an 8-bit code"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    foreach end {0 255} {
        if {[lindex $hits $end] == 0} {
            error "the ramp never reaches code $end, so the end codes' widths are unknown"
        }
    }
    set inner [lrange $hits 1 254]
    set mean [expr {[tcl::mathop::+ {*}$inner] / 254.0}]
    if {$mean < $least_hits} {
        error [format "%.1f hits a code resolve only %.2f LSB" $mean [expr {1.0 / $mean}]]
    }

    set dnl {}
    set inl {}
    set sum 0.0
    set missing 0
    foreach count $inner {
        set step [expr {$count / $mean - 1.0}]
        lappend dnl $step
        set sum [expr {$sum + $step}]
        lappend inl $sum
        if {$count == 0} {
            incr missing
        }
    }
    dict create \
        dnl $dnl \
        inl $inl \
        hits_per_code $mean \
        dnl_peak_lsb [tcl::mathfunc::max {*}[lmap value $dnl {expr {abs($value)}}]] \
        inl_peak_lsb [tcl::mathfunc::max {*}[lmap value $inl {expr {abs($value)}}]] \
        missing_codes $missing
}
