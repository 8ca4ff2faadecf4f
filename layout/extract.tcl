# ota and cmfb netlists with one device per schematic device: magic's fingers merged by nf,
# magic's wiring capacitance kept whole
set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir $root/build/pex

proc lines_of {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return [split [string map {"\n+" " "} $text] \n]
}

proc params {words} {
    set params [dict create nf 1]
    foreach word $words {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {dict set params [string tolower $key] $value}
    }
    return $params
}

proc same {a b} {expr {abs($a - $b) <= 0.005 * max(abs($a), abs($b))}}

# schematic

proc read_schematic {cell} {
    global ports devices
    set devices {}
    foreach line [lines_of $::root/build/xschem/$cell.spice] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> names]} {
            set ports [regsub -all {\s+} [string trim $names] " "]
        } elseif {[regexp {^(X\S+) (.*)$} $line -> name rest]} {
            set words [regsub -all {\s+} [string trim $rest] " "]
            set index [lsearch -regexp $words {^sky130_fd_pr__}]
            set device [params [lrange $words $index+1 end]]
            dict set device model [lindex $words $index]
            dict set device nets [lrange $words 0 $index-1]
            dict set device fingers {}
            lappend devices $name $device
        }
    }
}

# magic's flat extraction, every finger a device

proc extract_flat {cell} {
    cd $::root/build/layout
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    cd $::root/build/pex
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${cell}_flat.spice
}

proc farads {value} {
    set scale [dict create a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6]
    if {[regexp {^([-\d.eE+]+)([afpnu])$} $value -> number unit]} {return [expr {$number * [dict get $scale $unit]}]}
    return [expr {double($value)}]
}

# a finger joins the schematic device of its model, length, gate, bulk and channel nets; two
# devices in parallel, as mr4 and mr5 are, are told apart by the finger's width. A finger that
# fits no device in full goes to the first of its nets, or stays alone, so that lvs sees it
proc owner {model w l nets} {
    global devices
    lassign $nets drain gate source bulk
    set near ""
    foreach {name device} $devices {
        if {[dict get $device model] ne $model || ![same [dict get $device l] $l]} continue
        if {[llength $nets] == 2} {
            if {[lsort [dict get $device nets]] eq [lsort $nets] && [dict get $device fingers] eq ""} {return $name}
            continue
        }
        lassign [dict get $device nets] d g s b
        if {$g ne $gate || $b ne $bulk || [lsort [list $d $s]] ne [lsort [list $drain $source]]} continue
        if {$near eq ""} {set near $name}
        set nf [dict get $device nf]
        if {![same [expr {double([dict get $device w]) / $nf}] $w] || [llength [dict get $device fingers]] >= $nf} continue
        return $name
    }
    return $near
}

proc merge {cell} {
    global ports devices
    set lines {}
    set caps {}
    set farads 0.0
    set dropped 0
    set count 0
    foreach line [lines_of $::root/build/pex/${cell}_flat.spice] {
        set words [regsub -all {\s+} [string trim [lindex [split $line \$] 0]] " "]
        if {[regexp {^X} $words]} {
            set index [lsearch -regexp $words {^sky130_fd_pr__}]
            set model [lindex $words $index]
            set nets [lrange $words 1 $index-1]
            set values [params [lrange $words $index+1 end]]

            # dummies with every terminal on one net carry nothing
            if {[llength $nets] == 4 && [llength [lsort -unique $nets]] == 1} {
                incr dropped
                continue
            }
            incr count
            set name [owner $model [dict get $values w] [dict get $values l] $nets]
            if {$name eq ""} {
                set name [lindex $words 0]
                puts "$cell: $name ($model on $nets) is in no schematic device"
                lappend devices $name [dict merge $values [dict create model $model nets $nets fingers {}]]
            }
            set fingers [dict get $devices $name fingers]
            dict set devices $name fingers [lappend fingers [list $nets $values]]
        } elseif {[regexp {^C\S+ (\S+) (\S+) (\S+)$} $words -> a b value]} {
            set value [farads $value]
            if {$a eq $b || $value <= 0} continue
            set farads [expr {$farads + $value}]
            lappend caps [list {*}[lsort [list $a $b]] $value]
        }
    }

    # magic writes its capacitors in an order that changes from run to run, and the order of
    # the cards moves the simulator's rounding; sorted by nets and value, every run reads alike
    foreach cap [lsort -index 1 [lsort -index 0 [lsort -real -index 2 $caps]]] {
        lassign $cap a b value
        lappend lines [format "Cw%d %s %s %.6g" [llength $lines] $a $b $value]
    }

    # one line per schematic device, drain and source sides summed apart
    set cards {}
    foreach {name device} $devices {
        set fingers [dict get $device fingers]
        set nets [dict get $device nets]
        set model [dict get $device model]
        if {$fingers eq ""} {
            puts "$cell: $name is not drawn"
            continue
        }
        if {[llength $nets] == 2} {
            lassign [lindex $fingers 0] found values
            lappend cards "$name [join $found] $model w=[dict get $values w] l=[dict get $values l]"
            continue
        }
        set nf [llength $fingers]
        if {$nf != [dict get $device nf]} {puts "$cell: $name has $nf fingers, against [dict get $device nf]"}
        set w 0.0
        foreach key {ad as pd ps} {set $key 0.0}
        foreach finger $fingers {
            lassign $finger found values
            set w [expr {$w + [dict get $values w]}]
            if {[lindex $found 0] eq [lindex $nets 0]} {
                set sides {ad as pd ps}
            } else {
                set sides {as ad ps pd}
            }
            foreach key {ad as pd ps} side $sides {set $side [expr {[set $side] + [dict get $values $key]}]}
        }
        lappend cards [format "%s %s %s l=%s w=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" $name [join $nets] \
            $model [dict get [lindex $fingers 0 1] l] $w $nf $ad $as $pd $ps]
    }

    set file [open $::root/build/pex/$cell.spice w]
    puts $file "* $cell, magic's capacitance, fingers merged"
    puts $file ".subckt $cell $ports"
    puts $file [join [concat $cards $lines] \n]
    puts $file ".ends $cell"
    close $file
    puts "$cell: [llength $cards] devices from $count, $dropped shorted dummies dropped,\
        [format %.1f [expr {$farads * 1e15}]] fF in [llength $lines] capacitors"
}

foreach cell {cmfb ota} {
    read_schematic $cell
    extract_flat $cell
    merge $cell
}
quit -noprompt
