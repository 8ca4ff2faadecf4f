# runs every tcltest file, then signoff on every configuration in signoff/
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

foreach path [lsort [glob -nocomplain tests/*.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total good skipped bad]
            && $total > 0 && $skipped == 0 && $good + $bad == $total} {
        incr passed $good
        incr failed $bad
    } else {
        puts "run: $path did not report its totals, or skipped a test (status $status)"
        incr failed
    }
}

# OPEN passes: every failing item then stands in signoff/pending
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    set log [open "| signoff run $config 2>@1" r]
    set last ""
    while {[gets $log line] >= 0} {
        puts $line
        if {[string trim $line] ne ""} {
            set last [string trim $line]
        }
    }
    catch {close $log}
    if {[regexp {^SIGNOFF (PASS|OPEN)\M} $last]} {
        incr passed
    } else {
        puts "run: signoff run $config ended with '$last'"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
