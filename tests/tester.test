package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas tester.tcl]
source [file join $here cases test_ramp.tcl]

set step 5e-5

proc ramp {args} {
    test_ramp::write [makeFile {} ramp[incr ::ramp_count].txt] {*}$args
}

proc garbled {edit} {
    set path [ramp]
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set lines [{*}$edit $lines]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc field {result key name} {
    lindex [dict get $result $key] [lsearch -exact [dict get $result names] $name]
}

# whole millivolts: a step of the ramp is 0.8 mV on the second residue
proc millivolts {result key names} {
    lmap name $names {format %.0f [expr {1000.0 * [field $result $key $name]}]}
}

# where a threshold on its own stage's input sits at the converter input, in the segment given
proc input_level {name segment args} {
    set options [dict merge $test_ramp::defaults $args]
    dict with options {}
    set index [lsearch -exact [tester::names] $name]
    set threshold [lindex [concat {*}[test_ramp::thresholds $vref $move]] $index]
    lassign $segment d1 d2
    switch -glob $name {
        s1_* {set held $threshold}
        s2_* {set held [expr {($threshold - $mdac1_offset + ($d1 - 3) * $vref) / 4.0}]}
        f_* {
            set residue [expr {($threshold - $mdac2_offset + ($d2 - 3) * $vref) / 4.0}]
            set held [expr {($residue - $mdac1_offset + ($d1 - 3) * $vref) / 4.0}]
        }
    }
    expr {$held - $sha_offset}
}

# the segment nearest mid-scale that holds each level in a good part
proc good_segment {name} {
    switch -regexp $name {
        {^s1_} {return {}}
        {^s2_m5$} {return 0}
        {^s2_p5$} {return 6}
        {^s2_} {return 3}
        {^f_m[4-7]$} {return {0 0}}
        {^f_p[4-7]$} {return {6 6}}
        default {return {3 3}}
    }
}

# names of the levels found more than a ramp step from where the thresholds put them
proc misplaced {result segments args} {
    set wrong {}
    foreach name [dict get $result names] level [dict get $result levels] {
        set segment [expr {[dict exists $segments $name] ? [dict get $segments $name] : [good_segment $name]}]
        set expected [input_level $name $segment {*}$args]
        if {$level eq "" || abs($level - $expected) > $::step} {
            lappend wrong $name
        }
    }
    return $wrong
}

# names whose deviation is off its expected value by more than one and a half steps at the
# stage's input: the level and the median of its segment can each be half a step off
proc off_expected {result expected} {
    set wrong {}
    foreach name [dict get $result names] deviation [dict get $result deviations] {
        set want [expr {[dict exists $expected $name] ? [dict get $expected $name] : 0.0}]
        set gain [switch -glob $name {s1_* {expr 1} s2_* {expr 4} f_* {expr 16}}]
        if {$deviation eq "" || abs($deviation - $want) > 1.5 * $gain * $::step} {
            lappend wrong $name
        }
    }
    return $wrong
}

# names and median

test tester-names {the 27 levels in stage order} -body {
    tester::names
} -result {s1_m5 s1_m3 s1_m1 s1_p1 s1_p3 s1_p5 s2_m5 s2_m3 s2_m1 s2_p1 s2_p3 s2_p5 f_m7 f_m6 f_m5 f_m4 f_m3 f_m2 f_m1 f_0 f_p1 f_p2 f_p3 f_p4 f_p5 f_p6 f_p7}

test tester-median-odd {an odd count gives its middle value in any order} -body {
    list [tester::median {1 2 7}] [tester::median {7 2 1}] [tester::median {2 7 1}] [tester::median {-3}]
} -result {2 2 2 -3}

test tester-median-even {an even count gives the mean of its middle pair in any order} -body {
    list [tester::median {1 2 4 9}] [tester::median {9 4 2 1}] [tester::median {4 9 1 2}]
} -result {3.0 3.0 3.0}

test tester-median-empty {no values fail} -body {
    tester::median {}
} -returnCodes error -result {median of no values}

# levels of good parts

test tester-ideal {nominal thresholds: every level within a step, no deviation, no flag} -body {
    set result [tester::levels [ramp]]
    list [misplaced $result {}] [off_expected $result {}] [dict get $result flagged]
} -result {{} {} {}}

# s2_p1 50 mV low narrows segment (3, 3) to r2 < 0.1 V and opens (3, 4) down to -0.5 V, so
# f_p2 and f_p3 come from (3, 2), nearer zero input than (3, 4), and f_m4 to f_m6 from (3, 4)
test tester-known-moves {moved levels are found where they sit, with deviations of their sign and size} -body {
    set move {s1_m3 0.015 s1_p5 0.012 s2_p1 -0.05 f_m7 0.02 f_m2 0.025 f_p1 -0.03 f_p6 -0.025}
    set result [tester::levels [ramp move $move]]
    list [misplaced $result {f_p2 {3 2} f_p3 {3 2} f_m4 {3 4} f_m5 {3 4} f_m6 {3 4}} move $move] \
        [off_expected $result $move] [dict get $result flagged]
} -result {{} {} {}}

# the mirror of the case above: f_m3 and f_m2 come from (3, 4), which the search meets after (3, 2)
test tester-nearest-tie {of two segments equally near in code, the one nearer zero input gives the level} -body {
    set result [tester::levels [ramp move {s2_m1 0.05}]]
    list [misplaced $result {f_m3 {3 4} f_m2 {3 4} f_p4 {3 2} f_p5 {3 2} f_p6 {3 2}} move {s2_m1 0.05}] \
        [dict get $result flagged]
} -result {{} {}}

test tester-vref {a reference of 0.5 V scales every level} -body {
    set result [tester::levels [ramp vref 0.5 from -0.52 to 0.52] 0.5]
    list [misplaced $result {} vref 0.5 from -0.52 to 0.52] [off_expected $result {}] [dict get $result flagged]
} -result {{} {} {}}

test tester-nearest-later {a stage-1 level 30 mV high puts s2_p5 in segment 1, found before segment 6} -body {
    set result [tester::levels [ramp move {s1_m3 0.03}]]
    list [misplaced $result {s2_p5 1} move {s1_m3 0.03}] [format %.1f [expr {1000 * [field $result levels s2_p5]}]]
} -result {{} -206.3}

test tester-nearest-earlier {a stage-1 level 30 mV low puts s2_m5 in segment 5, found after segment 0} -body {
    set result [tester::levels [ramp move {s1_p3 -0.03}]]
    list [misplaced $result {s2_m5 5} move {s1_p3 -0.03}] [format %.1f [expr {1000 * [field $result levels s2_m5]}]]
} -result {{} 206.2}

test tester-sha-offset {a 20 mV sha offset moves the stage-1 levels down by 20 mV and flags nothing} -body {
    set result [tester::levels [ramp sha_offset 0.02]]
    set shift [dict create {*}[concat {*}[lmap name [lrange [tester::names] 0 5] {list $name -0.02}]]]
    list [misplaced $result {} sha_offset 0.02] [off_expected $result $shift] [dict get $result flagged]
} -result {{} {} {}}

# an MDAC2 offset brings f_p4 or f_m4 inside segment (3, 3)
foreach {offset inner} {0.057 {f_p4 {3 3}} -0.057 {f_m4 {3 3}}} {
    test tester-mdac2-offset$offset "an MDAC2 output offset of [expr {1000 * $offset}] mV flags nothing" -body {
        set result [tester::levels [ramp mdac2_offset $offset]]
        list [misplaced $result $inner mdac2_offset $offset] [off_expected $result {}] [dict get $result flagged]
    } -result {{} {} {}}

    test tester-mdac1-offset$offset "an MDAC1 output offset of [expr {1000 * $offset}] mV flags nothing" -body {
        set result [tester::levels [ramp mdac1_offset $offset]]
        list [misplaced $result {} mdac1_offset $offset] [off_expected $result {}] [dict get $result flagged]
    } -result {{} {} {}}
}

test tester-noise {1 mV rms of input noise moves no level by more than 12 mV at its stage's input} -body {
    set result [tester::levels [ramp noise 0.001]]
    set worst [tcl::mathfunc::max {*}[lmap deviation [dict get $result deviations] {expr {abs($deviation)}}]]
    list [dict get $result flagged] [expr {$worst < 0.012}]
} -result {{} 1}

test tester-noise-bad {a flash level 40 mV off is flagged through 1 mV rms of input noise} -body {
    dict get [tester::levels [ramp noise 0.001 seed 7 move {f_p1 0.04}]] flagged
} -result f_p1

test tester-inside-windows {levels just inside their windows are not flagged} -body {
    set result [tester::levels [ramp move {s1_p3 0.07 s1_m5 -0.07 s2_m1 0.07 s2_p5 -0.07 f_p3 0.035 f_m5 -0.035}]]
    dict get $result flagged
} -result {}

# bad parts

test tester-bad-levels {a stage-2 level 90 mV off and a flash level 40 mV off are flagged, and nothing else} -body {
    set result [tester::levels [ramp move {s2_p1 0.09 f_m2 0.04}]]
    list [dict get $result flagged] [millivolts $result deviations {s2_p1 f_m2}]
} -result {{s2_p1 f_m2} {90 40}}

test tester-bad-end-segment {a stage-2 level 90 mV off that only the end segment holds is flagged} -body {
    set result [tester::levels [ramp move {s2_p3 0.09 f_p2 -0.04}]]
    list [dict get $result flagged] [millivolts $result deviations {s2_p3 f_p2}] \
        [misplaced $result {s2_p3 6 f_p4 {3 4} f_p5 {3 4} f_p6 {3 4} f_p7 {3 4}} move {s2_p3 0.09 f_p2 -0.04}]
} -result {{s2_p3 f_p2} {90 -40} {}}

test tester-bad-first {the first level of each stage flagged} -body {
    set result [tester::levels [ramp move {s1_m5 -0.08 s2_m5 -0.08 f_m7 0.04}]]
    list [dict get $result flagged] [millivolts $result deviations {s1_m5 s2_m5 f_m7}]
} -result {{s1_m5 s2_m5 f_m7} {-80 -80 40}}

test tester-bad-last {the last level of each stage flagged} -body {
    set result [tester::levels [ramp move {s1_p5 0.08 s2_p5 0.08 f_p7 -0.04}]]
    list [dict get $result flagged] [millivolts $result deviations {s1_p5 s2_p5 f_p7}]
} -result {{s1_p5 s2_p5 f_p7} {80 80 -40}}

# s1_p5 15 mV low and s2_m5 40 mV high leave segment (6, 0) holding only f_p5 and f_p6, and
# open (0, 0) up to 0.46 V on the second residue, which then gives f_p4 to f_p6
test tester-bad-in-small-segment {a segment of two levels does not judge them, so a bad level there is flagged} -body {
    set move {s1_p5 -0.015 s2_m5 0.04 f_p6 -0.045}
    set result [tester::levels [ramp move $move]]
    list [dict get $result flagged] [off_expected $result $move] \
        [misplaced $result {s2_m5 6 f_p4 {0 0} f_p5 {0 0} f_p6 {0 0}} move $move]
} -result {f_p6 {} {}}

test tester-bad-with-offset {an OTA offset does not hide a bad level} -body {
    set first [tester::levels [ramp mdac2_offset 0.057 move {f_p2 0.04}]]
    set second [tester::levels [ramp mdac1_offset -0.057 move {s2_m1 0.09}]]
    list [dict get $first flagged] [dict get $second flagged]
} -result {f_p2 s2_m1}

test tester-median-even-order {an even segment's median in both orders of its moved levels} -body {
    set first [tester::levels [ramp move {s2_m3 0.03 s2_p3 0.05}]]
    set second [tester::levels [ramp move {s2_m3 0.05 s2_p3 0.03}]]
    list [off_expected $first {s2_m3 0.015 s2_m1 -0.015 s2_p1 -0.015 s2_p3 0.035}] \
        [off_expected $second {s2_m3 0.035 s2_m1 -0.015 s2_p1 -0.015 s2_p3 0.015}]
} -result {{} {}}

test tester-median-odd-order {odd segments take their middle deviation, not their middle level} -body {
    set stage [tester::levels [ramp move {s2_m5 0.04 s2_m3 0.02 s2_m1 0.03}]]
    set flash [tester::levels [ramp move {f_m3 0.01 f_m2 0.02 f_m1 0.03 f_0 0.015}]]
    list [off_expected $stage {s2_m5 0.02 s2_m3 0.01 s2_m1 0.02 s2_p1 -0.01 s2_p3 -0.01}] \
        [off_expected $flash {f_m3 0 f_m2 0.01 f_m1 0.02 f_0 0.005 f_p1 -0.01 f_p2 -0.01 f_p3 -0.01}]
} -result {{} {}}

test tester-missing-flash {a flash comparator that never fires leaves its level empty and flagged} -body {
    set result [tester::levels [ramp move {f_p7 10}]]
    list [dict get $result flagged] [field $result levels f_p7] [field $result deviations f_p7]
} -result {f_p7 {} {}}

test tester-missing-stage {a stage-1 comparator that never fires leaves its level empty and flagged} -body {
    set result [tester::levels [ramp move {s1_p5 10}]]
    list [dict get $result flagged] [field $result levels s1_p5]
} -result {s1_p5 {}}

# ramps that cannot be read

test tester-full-scale-exact {a ramp from exactly -Vref to +Vref is complete} -body {
    llength [dict get [tester::levels [ramp from -0.6 to 0.6]] levels]
} -result 27

test tester-truncated-top {a ramp that stops a step below +Vref fails} -body {
    tester::levels [ramp to [expr {0.6 - $step}]]
} -returnCodes error -match glob -result {*truncated ramp*}

test tester-truncated-bottom {a ramp that starts a step above -Vref fails} -body {
    tester::levels [ramp from [expr {-0.6 + $step}]]
} -returnCodes error -match glob -result {*truncated ramp*}

test tester-truncated-vref {a complete ramp at 0.6 V is truncated against a reference of 0.7 V} -body {
    tester::levels [ramp] 0.7
} -returnCodes error -match glob -result {*truncated ramp*}

set garbles {
    one-field {lreplace $lines 2 2 "0.1"} {*line 3: '0.1' is not an input and a bus word}
    three-fields {lreplace $lines 2 2 "[lindex $lines 2] 7"} {*line 3: * is not an input and a bus word}
    text-input {lreplace $lines 2 2 "abc 5"} {*line 3: 'abc 5' is not an input and a bus word}
    nan-input {lreplace $lines 2 2 "nan 5"} {*line 3: 'nan 5' is not an input and a bus word}
    fractional-word {lreplace $lines 2 2 "[lindex $lines 2 0] 5.5"} {*line 3: * is not an input and a bus word}
    word-high {lreplace $lines 4 4 "[lindex $lines 4 0] 1024"} {*line 5: bus word 1024 is outside 0 to 1023}
    word-negative {lreplace $lines 4 4 "[lindex $lines 4 0] -1"} {*line 5: bus word -1 is outside 0 to 1023}
    stage-seven {lreplace $lines 4 4 "[lindex $lines 4 0] 900"} {*line 5: bus word 900 holds a stage count of 7}
    repeated-input {lreplace $lines 6 6 [lindex $lines 5]} {*line 7: input * does not increase}
    falling-input {lreplace $lines 6 6 "-0.7 0"} {*line 7: input -0.7 does not increase}
    empty {list} {*: no conversions}
}
foreach {name edit message} $garbles {
    test tester-garbled-$name "a garbled ramp fails naming its line ($name)" -body {
        tester::levels [garbled [list apply [list lines $edit]]]
    } -returnCodes error -match glob -result $message
}

test tester-blank-lines {blank lines are passed over and keep the line count} -body {
    dict get [tester::levels [garbled {apply {lines {linsert $lines 0 {} {  }}}}]] flagged
} -result {}

test tester-missing-file {a missing ramp file fails} -body {
    tester::levels [file join [temporaryDirectory] nothing.txt]
} -returnCodes error -match glob -result {*no such file*}

test tester-bad-vref {a reference that is not a positive voltage fails} -body {
    tester::levels [ramp] -0.6
} -returnCodes error -result {reference '-0.6' is not a positive voltage}

# command line

set script [file join $here .. meas tester.tcl]

test tester-command-line {the command line prints every level, deviation and the flag count} -body {
    set lines [split [exec [info nameofexecutable] $script [ramp move {s2_p1 0.09 f_m2 0.04}]] \n]
    set figures [dict create {*}[concat {*}[lmap line $lines {lreplace $line 1 1}]]]
    list [llength $lines] [format %.1f [dict get $figures level_s2_p1_mv]] \
        [format %.0f [dict get $figures deviation_f_m2_mv]] [lindex $lines end]
} -result {55 41.2 40 {tester_flags = 2}}

test tester-command-line-missing {a missing level prints no line and counts as a flag} -body {
    set lines [split [exec [info nameofexecutable] $script [ramp move {f_p7 10}]] \n]
    list [llength $lines] [lsearch -all -inline $lines *f_p7*] [lindex $lines end]
} -result {53 {} {tester_flags = 1}}

test tester-command-line-error {a truncated ramp makes the command line fail} -body {
    list [catch {exec [info nameofexecutable] $script [ramp to 0.5]} message] [string match *truncated* $message]
} -result {1 1}

cleanupTests
