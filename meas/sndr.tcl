package require math::fourier

namespace eval sndr {
    namespace export spectrum measure
}

# one-sided power of each bin 0..N/2 of a real record
proc sndr::spectrum {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "record of $count samples: a coherent FFT needs a power of two"
    }
    set bins [math::fourier::dft $samples]
    set power {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        lassign [lindex $bins $k] re im
        lappend power [expr {$re * $re + $im * $im}]
    }
    return $power
}

# SNDR in dB of a coherent record with the tone on bin signal_bin; DC is left out
proc sndr::measure {samples signal_bin} {
    set power [spectrum $samples]
    set half [expr {[llength $power] - 1}]
    if {$signal_bin < 1 || $signal_bin >= $half} {
        error "signal bin $signal_bin is outside 1..[expr {$half - 1}]"
    }
    set noise 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $signal_bin} continue
        # the Nyquist bin has no mirror image
        set weight [expr {$k == $half ? 1.0 : 2.0}]
        set noise [expr {$noise + $weight * [lindex $power $k]}]
    }
    set signal [expr {2.0 * [lindex $power $signal_bin]}]

    # rounding in the transform alone sits near -300 dB
    if {$noise <= 1e-12 * $signal} {
        error "no noise or distortion in the record: SNDR is unbounded"
    }
    expr {10.0 * log10($signal / $noise)}
}
