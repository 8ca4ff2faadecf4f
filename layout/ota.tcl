# ota and cmfb layouts from the kit's device generators, sizes and nets read from the xschem netlists
set root [file dirname [file dirname [file normalize [info script]]]]
cellname rename (UNNAMED) probe
file mkdir $root/build/layout
cd $root/build/layout

# a cell read back from an earlier run makes the generator change its instances in place, flips included
file delete {*}[glob -nocomplain *.mag]

# wiring rules, um: m3 tracks run along the channels, m2 stubs and m4 columns across them
set pitch 0.8
set track 0.4
set stub 0.32
set column 0.4
set margin 0.6
set unit_gap 0.4
set mim_gap 1.4
set group_gap 2.0
set ring_margin 0.6

proc on_grid {value} {return [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

# netlist

proc read_netlist {cell} {
    global devices ports
    set text [read [set file [open $::root/build/xschem/$cell.spice]]]
    close $file
    set devices [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp {^\.subckt \S+ (.*)$} $line -> names]} {
            set ports $names
        } elseif {[regexp {^X(\S+) (.*)$} $line -> name rest]} {
            set words [split [regsub -all {\s+} $rest " "] " "]
            set index [lsearch -regexp $words {^sky130_fd_pr__}]
            set params [dict create nf 1]
            foreach word [lrange $words $index+1 end] {
                if {[regexp {^(\w+)=([\d.]+)$} $word -> key value]} {dict set params [string tolower $key] $value}
            }
            dict set devices $name [dict merge $params [dict create \
                model [string range [lindex $words $index] 14 end] nets [lrange $words 0 $index-1] placed 0]]
        }
    }
}

# kit generators

proc place_device {inst model w l nf} {
    if {$model eq "cap_mim_m3_1"} {
        magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $inst w $w l $l nf $nf topc 0 botc 1 guard 0 full_metal 1
    }
    return [instance list celldef $inst]
}

# the generated cell's shapes, in um from its lower left corner; the cell is saved and read back
# because magic has no command that lists a cell's rectangles
proc probe {model w l nf} {
    global probes
    set key [list $model $w $l $nf]
    if {[info exists probes($key)]} {return $probes($key)}
    load probe
    box values 0 0 0 0
    set def [place_device probed $model $w $l $nf]
    select cell probed
    delete
    load $def
    save $def
    set file [open $def.mag]
    set layer ""
    set shapes [dict create]
    set bounds {1e9 1e9 -1e9 -1e9}
    set scale 100.0
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> up down]} {set scale [expr {100.0 * $down / $up}]}
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {$layer eq "checkpaint" || ![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        set box [list [expr {$x1 / $scale}] [expr {$y1 / $scale}] [expr {$x2 / $scale}] [expr {$y2 / $scale}]]
        dict lappend shapes $layer $box
        lassign $bounds bx1 by1 bx2 by2
        set bounds [list [expr {min($bx1, [lindex $box 0])}] [expr {min($by1, [lindex $box 1])}] \
            [expr {max($bx2, [lindex $box 2])}] [expr {max($by2, [lindex $box 3])}]]
    }
    close $file
    lassign $bounds bx1 by1 bx2 by2
    set moved [dict create]
    dict for {layer boxes} $shapes {
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 - $bx1}] [expr {$y1 - $by1}] [expr {$x2 - $bx1}] [expr {$y2 - $by1}]]
        }
    }
    set probes($key) [dict create width [expr {$bx2 - $bx1}] height [expr {$by2 - $by1}] shapes $moved]
    return $probes($key)
}

# placement: a row is a list of groups, a group a ring of units side by side

set rows {}

proc row {flip body} {
    global rows current
    set current [dict create flip $flip groups {}]
    uplevel 1 $body
    lappend rows $current
}

# tokens are DEVICE:FINGERS, or dummy for a finger tied to the ring's net
proc group {ring args} {
    global current devices
    set units {}
    set body [dict get {psub vssa mvpsub vssa nsub vdda none {}} $ring]
    foreach token $args {
        lassign [split $token :] name fingers
        if {$name eq "dummy"} continue
        set device [dict get $devices $name]
        dict set devices $name placed 1
        set w [expr {double([dict get $device w]) / [dict get $device nf]}]
        if {$fingers eq ""} {set fingers [dict get $device nf]}
        set model [dict get $device model]
        lappend units [dict create name $name model $model w $w l [dict get $device l] nf $fingers \
            nets [dict get $device nets]]
    }
    # dummies copy the first real unit
    set template [lindex $units 0]
    set drawn {}
    foreach token $args {
        if {$token eq "dummy"} {
            lappend drawn [dict merge $template [dict create name dummy nf 1 nets [list $body $body $body $body]]]
        } else {
            lappend drawn [lindex $units 0]
            set units [lrange $units 1 end]
        }
    }
    dict lappend current groups [dict create ring $ring body $body units $drawn]
}

proc via {kind x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $kind]
    rect via$kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ring_thickness {ring} {return [dict get {psub 0.17 nsub 0.17 mvpsub 0.29 none 0} $ring]}

# contacts stop short of the corners as the generator's own rings do
proc ring {kind x1 y1 x2 y2} {
    set t [ring_thickness $kind]
    set diff [dict get {psub psubdiff nsub nsubdiff mvpsub mvpsubdiff} $kind]
    set inset 0.55
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + $t}]] [list $x1 [expr {$y2 - $t}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $t}] $y2] [list [expr {$x2 - $t}] $y1 $x2 $y2]] {
        rect $diff {*}$side
    }
    set c1 [expr {$t / 2 - 0.085}]
    set c2 [expr {$t / 2 + 0.085}]
    foreach {layer grow} [list ${diff}cont 0 locali 0 viali 0 metal1 0.03] {
        set a [expr {$c1 - $grow}]
        set b [expr {$c2 + $grow}]
        if {$layer in {locali metal1}} {set in 0} else {set in $inset}
        rect $layer [expr {$x1 + $in}] [expr {$y1 + $a}] [expr {$x2 - $in}] [expr {$y1 + $b}]
        rect $layer [expr {$x1 + $in}] [expr {$y2 - $b}] [expr {$x2 - $in}] [expr {$y2 - $a}]
        rect $layer [expr {$x1 + $a}] [expr {$y1 + $in}] [expr {$x1 + $b}] [expr {$y2 - $in}]
        rect $layer [expr {$x2 - $b}] [expr {$y1 + $in}] [expr {$x2 - $a}] [expr {$y2 - $in}]
    }
    if {$kind eq "nsub"} {rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]}
}

# terminals of one unit, in um from its lower left corner: {net x y dir start}, and the metal that reaches them
proc unit_terminals {unit shapes} {
    set nets [dict get $unit nets]
    set terminals {}
    set metal {}
    if {[dict get $unit model] eq "cap_mim_m3_1"} {
        set plate [bounds [dict get $shapes metal3]]
        set y [expr {[lindex $plate 1] - 1.4}]
        lassign [bounds [dict get $shapes mimcapcontact]] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        lappend metal [list metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.3}]] \
            [list metal3 [expr {$x - 0.35}] [expr {$y - 0.2}] [expr {$x + 0.35}] [expr {$y + 0.2}]] [list via3 $x $y]
        lappend terminals [list [lindex $nets 0] $x $y down 3]
        lassign [bounds [dict get $shapes via3]] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        lappend metal [list metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [lindex $plate 1]]
        lappend terminals [list [lindex $nets 1] $x $y down 3]
        return [list $terminals $metal]
    }
    set stripes {}
    set gates {}
    foreach box [dict get $shapes viali] {
        lassign $box x1 y1 x2 y2
        if {$y2 - $y1 > 0.2} {lappend stripes $box} else {lappend gates $box}
    }
    set index 0
    foreach box [lsort -real -index 0 $stripes] {
        lassign $box x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set top [expr {$y2 + 0.06}]
        lappend metal [list metal1 [expr {$x - 0.13}] [expr {$top - 0.32}] [expr {$x + 0.13}] $top]
        lappend terminals [list [lindex $nets [expr {$index % 2 ? 2 : 0}]] $x [expr {$top - 0.16}] up 1]
        incr index
    }
    lassign [bounds $gates] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    lappend metal [list metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]] \
        [list metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]]
    lappend terminals [list [lindex $nets 1] $x $y down 1]
    return [list $terminals $metal]
}

proc bounds {boxes} {
    set result [lindex $boxes 0]
    foreach box $boxes {
        lassign $result a b c d
        lassign $box x1 y1 x2 y2
        set result [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $result
}

proc track_y {half slot} {
    global channels margin track pitch
    lassign [lindex $channels [expr {$half / 2}]] bottom lower
    if {$half % 2} {incr slot $lower}
    return [expr {$bottom + $margin + $track / 2 + $slot * $pitch}]
}

proc flip_terminals {height terminals} {
    lmap terminal $terminals {
        lassign $terminal net x y dir start
        list $net $x [expr {$height - $y}] [expr {$dir eq "up" ? "down" : "up"}] $start
    }
}

proc flip_metal {height items} {
    lmap item $items {
        if {[llength $item] == 3} {
            lassign $item kind x y
            list $kind $x [expr {$height - $y}]
        } else {
            lassign $item layer x1 y1 x2 y2
            list $layer $x1 [expr {$height - $y2}] $x2 [expr {$height - $y1}]
        }
    }
}

# x placement of one row; every y is from the row's bottom
proc place_row {row} {
    global unit_gap group_gap ring_margin mim_gap
    set flip [dict get $row flip]
    set groups {}
    set height 0
    set cursor 0
    foreach group [dict get $row groups] {
        set ring [dict get $group ring]
        set edge [expr {$ring eq "none" ? 0 : [ring_thickness $ring] + $ring_margin}]
        set x [expr {$cursor + $edge}]
        set gap [expr {$ring eq "none" ? $mim_gap : $unit_gap}]
        set units {}
        set inner 0
        foreach unit [dict get $group units] {
            set probe [probe [dict get $unit model] [dict get $unit w] [dict get $unit l] [dict get $unit nf]]
            lassign [unit_terminals $unit [dict get $probe shapes]] terminals metal
            set h [dict get $probe height]
            if {$flip} {
                set terminals [flip_terminals $h $terminals]
                set metal [flip_metal $h $metal]
            }
            set low 0
            set high $h
            foreach item $metal {
                if {[llength $item] == 5} {
                    set low [expr {min($low, [lindex $item 2])}]
                    set high [expr {max($high, [lindex $item 4])}]
                }
            }
            lappend units [dict create unit $unit probe $probe x $x low $low high $high terminals $terminals metal $metal]
            set inner [expr {max($inner, $high - $low)}]
            set x [expr {$x + [dict get $probe width] + $gap}]
        }
        set right [expr {$x - $gap + $edge}]
        lappend groups [dict create ring $ring body [dict get $group body] x1 $cursor x2 $right inner $inner \
            edge $edge units $units]
        set height [expr {max($height, $inner + 2 * $edge)}]
        set cursor [expr {$right + $group_gap}]
    }

    # groups meet the channel on their stripe side
    set items {}
    set terminals {}
    foreach group $groups {
        dict with group {
            if {$flip} {set y1 0; set y2 [expr {$inner + 2 * $edge}]} else {set y1 [expr {$height - $inner - 2 * $edge}]; set y2 $height}
            if {$ring ne "none"} {
                lappend items [list ring $ring $x1 $y1 $x2 $y2]
                set t [ring_thickness $ring]
                set rx [expr {$x1 + $t / 2}]
                set ry [expr {$flip ? $y1 + 0.7 : $y2 - 0.7}]
                lappend items [list rect metal1 [expr {$rx - 0.13}] [expr {$ry - 0.16}] [expr {$rx + 0.13}] [expr {$ry + 0.16}]]
                lappend terminals [list $body $rx $ry [expr {$flip ? "down" : "up"}] 1]
            }
            foreach placed $units {
                set ux [dict get $placed x]
                set uy [expr {$flip ? $y1 + $edge - [dict get $placed low] : $y2 - $edge - [dict get $placed high]}]
                set unit [dict get $placed unit]
                lappend items [list device [dict get $unit name] [dict get $unit model] [dict get $unit w] \
                    [dict get $unit l] [dict get $unit nf] $ux $uy $flip]
                foreach item [dict get $placed metal] {
                    if {[llength $item] == 3} {
                        lassign $item kind x y
                        lappend items [list via [string index $kind end] [expr {$ux + $x}] [expr {$uy + $y}]]
                    } else {
                        lassign $item layer a b c d
                        lappend items [list rect $layer [expr {$ux + $a}] [expr {$uy + $b}] [expr {$ux + $c}] [expr {$uy + $d}]]
                    }
                }
                foreach terminal [dict get $placed terminals] {
                    lassign $terminal net x y dir start
                    lappend terminals [list $net [expr {$ux + $x}] [expr {$uy + $y}] $dir $start]
                }
            }
        }
    }
    return [dict create height $height items $items terminals $terminals]
}

# channel c lies below row c: its lower half takes the stubs rising from row c-1, its upper half those falling from row c
proc build {cell {pairs {}}} {
    global rows devices ports pitch track stub column margin
    dict for {name device} $devices {
        if {![dict get $device placed]} {error "$cell: $name is not placed"}
    }
    set placed [lmap row $rows {place_row $row}]
    set count [llength $placed]

    set halves [dict create]
    set spans [dict create]
    set index 0
    foreach row $placed {
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x y dir start
            set half [expr {$dir eq "up" ? 2 * $index + 2 : 2 * $index + 1}]
            dict lappend halves $half $net $x
            dict lappend spans $net $half $x
        }
        incr index
    }

    # m4 columns join a net's tracks in different halves
    set columns {}
    set taken {}
    dict for {net list} $spans {
        set used [lsort -unique -integer [dict keys $list]]
        if {[llength $used] < 2} continue
        set xs [lmap {half x} $list {set x}]
        set centre [expr {round(([tcl::mathop::+ {*}$xs] / [llength $xs]) * 20) / 20.0}]
        set low [lindex $used 0]
        set high [lindex $used end]
        for {set step 0} {1} {incr step} {
            set x [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $pitch}]
            set clear 1
            foreach other $taken {
                lassign $other ox olow ohigh
                if {abs($ox - $x) < $pitch && $olow <= $high && $low <= $ohigh} {set clear 0; break}
            }
            if {$clear} break
        }
        lappend taken [list $x $low $high]
        dict set columns $net $x
    }

    # left-edge track assignment in every half
    set tracks [dict create]
    set counts [dict create]
    dict for {half list} $halves {
        set spread [dict create]
        foreach {net x} $list {dict lappend spread $net $x}
        set extents [dict create]
        dict for {net xs} $spread {
            if {[dict exists $columns $net]} {lappend xs [dict get $columns $net]}
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
            if {$x2 - $x1 < 1.2} {set x1 [expr {($x1 + $x2) / 2 - 0.6}]; set x2 [expr {$x1 + 1.2}]}
            dict set extents $net [list $x1 $x2]
        }
        # both nets of a pair get one length of track
        foreach {a b} $pairs {
            if {![dict exists $extents $a] || ![dict exists $extents $b]} continue
            lassign [dict get $extents $a] a1 a2
            lassign [dict get $extents $b] b1 b2
            dict set extents $a [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
            dict set extents $b [dict get $extents $a]
        }
        set intervals [lmap {net span} $extents {list $net {*}$span}]
        set ends {}
        foreach interval [lsort -real -index 1 $intervals] {
            lassign $interval net x1 x2
            set slot 0
            while {$slot < [llength $ends] && [lindex $ends $slot] + 0.5 > $x1} {incr slot}
            if {$slot == [llength $ends]} {lappend ends $x2} else {lset ends $slot $x2}
            dict set tracks $half $net [list $slot $x1 $x2]
        }
        dict set counts $half [llength $ends]
    }

    # heights of channels and rows
    set y 0
    set bottoms {}
    set channel_bottoms {}
    for {set c 0} {$c <= $count} {incr c} {
        set lower [expr {[dict exists $counts [expr {2 * $c}]] ? [dict get $counts [expr {2 * $c}]] : 0}]
        set upper [expr {[dict exists $counts [expr {2 * $c + 1}]] ? [dict get $counts [expr {2 * $c + 1}]] : 0}]
        lappend channel_bottoms [list $y $lower]
        set n [expr {$lower + $upper}]
        set y [expr {$y + ($n ? 2 * $margin + $track + ($n - 1) * $pitch : 2.0)}]
        if {$c < $count} {
            lappend bottoms $y
            set y [expr {$y + [dict get [lindex $placed $c] height]}]
        }
    }
    set ::channels $channel_bottoms

    # devices, rings and pads
    load $cell
    set serial 0
    foreach row $placed bottom $bottoms {
        foreach item [dict get $row items] {
            switch [lindex $item 0] {
                device {
                    lassign $item - name model w l nf x y flip
                    box values [on_grid $x]um [on_grid [expr {$y + $bottom}]]um [on_grid $x]um [on_grid [expr {$y + $bottom}]]um
                    set inst [string tolower $name]_[incr serial]
                    place_device $inst $model $w $l $nf
                    if {$flip} {select cell $inst; upsidedown; select clear}
                }
                ring {lassign $item - kind x1 y1 x2 y2; ring $kind $x1 [expr {$y1 + $bottom}] $x2 [expr {$y2 + $bottom}]}
                rect {lassign $item - layer x1 y1 x2 y2; rect $layer $x1 [expr {$y1 + $bottom}] $x2 [expr {$y2 + $bottom}]}
                via {lassign $item - kind x y; via $kind $x [expr {$y + $bottom}]}
            }
        }
    }

    # stubs from every terminal to its net's track
    set index 0
    set half_stub [expr {$stub / 2}]
    foreach row $placed bottom $bottoms {
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x y dir start
            set y [expr {$y + $bottom}]
            set half [expr {$dir eq "up" ? 2 * $index + 2 : 2 * $index + 1}]
            set ty [track_y $half [lindex [dict get $tracks $half $net] 0]]
            set reach [expr {$start == 1 ? 0.13 : 0.185}]
            via [expr {$start == 1 ? 1 : 2}] $x $y
            if {$dir eq "up"} {
                rect metal2 [expr {$x - $half_stub}] [expr {$y - $reach}] [expr {$x + $half_stub}] [expr {$ty + 0.185}]
            } else {
                rect metal2 [expr {$x - $half_stub}] [expr {$ty - 0.185}] [expr {$x + $half_stub}] [expr {$y + $reach}]
            }
            via 2 $x $ty
        }
        incr index
    }

    # tracks, columns and labels; ports first, in the schematic's order
    set labelled {}
    dict for {half nets} $tracks {
        dict for {net slot} $nets {
            lassign $slot slot x1 x2
            set ty [track_y $half $slot]
            rect metal3 $x1 [expr {$ty - $track / 2}] $x2 [expr {$ty + $track / 2}]
            dict lappend labelled $net [list $x1 $ty $x2]
            if {[dict exists $columns $net]} {via 3 [dict get $columns $net] $ty}
        }
    }
    dict for {net x} $columns {
        set ys [lmap piece [dict get $labelled $net] {lindex $piece 1}]
        rect metal4 [expr {$x - $column / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {$x + $column / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
    set order [concat $ports [lsort [dict keys $labelled]]]
    set done {}
    foreach net $order {
        if {$net in $done || ![dict exists $labelled $net]} continue
        lappend done $net
        lassign [lindex [dict get $labelled $net] 0] x1 ty x2
        box values [on_grid $x1]um [on_grid [expr {$ty - $track / 2}]]um [on_grid $x2]um [on_grid [expr {$ty + $track / 2}]]um
        label $net c metal3
        if {$net in $ports} {port make}
    }
    foreach net $ports {
        if {$net ni $done} {error "$cell: port $net has no wire"}
    }
    select top cell
    puts "$cell: [llength $placed] rows, [dict size $labelled] nets, [box values]"
    save $cell
    gds write $cell
}

# switched-capacitor cmfb, mirrored about its centre so that outp and outn see the same wiring

read_netlist cmfb
row 0 {group mvpsub MN5 MN1 MN2; group psub MN6 MN8; group mvpsub MN4 MN3 MN7}
row 1 {group nsub MP5 MP1 MP2 MP6 MP8 MP4 MP3 MP7}
row 0 {group none CS1 CR1 CR2 CS2}
build cmfb

# folded cascode, its boosters with their cmfbs, bias and replicas; input pair in a common centroid

read_netlist ota
set rows {}
row 0 {
    group psub M3:5
    group psub dummy M1:2 M2:2 M2:2 M1:2 dummy
    group psub M3:5
    group psub MN1 MN2 MN3 MN8 MN9 MN10 MN11 MC7 MC8
    group psub MB2 MB7 MB11 MB12 MR3 MR4 MR5 MV2 MV3
}
row 0 {
    group psub M10:2 M11:2 M11:2 M10:2 M10:2 M11:2 M11:2 M10:2
    group psub M8:1 M9:1 M9:1 M8:1 M8:1 M9:1 M9:1 M8:1
    group psub MP4 MP5 MP6 MP7 MD1 MD3 MD2 MD4 MD5 MD6
}
row 1 {
    group nsub M4:10 M5:10 M5:10 M4:10
    group nsub M6:6 M7:6 M7:6 M6:6
}
row 1 {
    group nsub M5:10 M4:10 M4:10 M5:10
    group nsub MP1 MP2 MP8 MP9 MP10 MP11 MD7 MD8 MN6 MN7 MB8 MB9
}
row 0 {
    group nsub MN4 MN5 MC1 MC3 MC2 MC4 MC5 MC6 MP3
    group nsub MB0 MB1 MB10 MV1 MR1 MR2
}
row 0 {group none CN1 CN2 CP1 CP2}
build ota {inp inn outp outn fold1 fold2 src1 src2 pcg1 pcg2 ncg1 ncg2 bno1 bno2 bpo1 bpo2}

cellname delete probe
writeall force
quit -noprompt
