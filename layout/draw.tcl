set root [file normalize [file join [file dirname [info script]] ..]]

# build folder

proc begin {cell} {
    set ::cell $cell
    set work [file join $::root build layout $cell]
    file mkdir $work [file join $::root build gds]
    cd $work

    # Magic would load the cell left by the last run and add to it.
    foreach old [glob -nocomplain *.mag] { file delete $old }
}

# geometry helpers, all coordinates in nm

proc um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

# Metal2 to metal4 is kept with its net, so that spacing between nets is
# checked before Magic and the decks see the cell.
set shapes {}

proc rect {layer x1 y1 x2 y2 {net ""}} {
    set xa [expr {min($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set xb [expr {max($x1, $x2)}]
    set yb [expr {max($y1, $y2)}]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
    if {$net ne ""} { lappend ::shapes [list $layer $net $xa $ya $xb $yb] }
}

proc square {layer x y size {net ""}} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $net
}

proc magrects {path} {
    set rects [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend rects $layer [list [expr {$a * 5}] [expr {$b * 5}] [expr {$c * 5}] [expr {$d * 5}]]
        }
    }
    close $file
    return $rects
}

proc layers {rects names} {
    set found {}
    foreach name $names {
        if {[dict exists $rects $name]} { lappend found {*}[dict get $rects $name] }
    }
    return $found
}

# devices

# A device faces its gate contacts up or down; its guard ring's metal is on
# the other side, where the row's rail runs, or on all four sides.
proc device {name model w l nf facing {contacts rail}} {
    set up [expr {$facing eq "up" ? 1 : -1}]
    if {$contacts eq "all"} {
        set sides [list topc [expr {$up > 0}] botc [expr {$up < 0}] viagb 100 viagt 100 viagl 80 viagr 80]
    } elseif {$up > 0} {
        set sides {topc 1 botc 0 viagb 100}
    } else {
        set sides {topc 0 botc 1 viagt 100}
    }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 1 {*}$sides]
    writeall force $cell
    set rects [magrects $cell.mag]

    set stripes {}
    foreach r [lsort -integer -index 0 [layers $rects {ndiffc pdiffc mvndiffc mvpdiffc}]] {
        lappend stripes [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        set span [list [lindex $r 1] [lindex $r 3]]
    }
    set pads [lsort -integer -index 0 [layers $rects polycont]]
    set ring [lsort -integer -index 1 [layers $rects {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}]]
    set row [expr {$up > 0 ? [lindex $ring 0] : [lindex $ring end]}]

    set xs [lsort -integer [lmap r $ring {expr {([lindex $r 0] + [lindex $r 2]) / 2}}]]
    set ys [lsort -integer [lmap r $ring {expr {([lindex $r 1] + [lindex $r 3]) / 2}}]]

    set ::dev($name) [dict create cell $cell up $up stripes $stripes span $span \
        pads [list [lindex $pads 0 0] [lindex $pads end 2] [lindex $pads 0 1] [lindex $pads 0 3]] \
        row [list [lindex $row 0] [lindex $row 1] [lindex $row 2] [lindex $row 3]] \
        ringline [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]] \
        well [lindex [layers $rects {nwell pwell}] 0] flip 0 x 0 y 0]
}

proc at {name key} {
    return [dict get $::dev($name) $key]
}

proc width {name} {
    lassign [at $name well] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# height from the rail line to the far edge of the well
proc reach {name} {
    lassign [at $name well] x1 y1 x2 y2
    lassign [at $name row] r1 r2 r3 r4
    return [expr {[at $name up] > 0 ? $y2 - $r2 : $r4 - $y1}]
}

proc tallest {args} {
    set most 0
    foreach name $args { set most [expr {max($most, [reach $name])}] }
    return $most
}

# x is the left edge of the well, y the rail line: the bottom of the ring's
# metal row for a device facing up, its top for one facing down.
proc place {name x y {flip 0}} {
    lassign [at $name well] x1
    lassign [at $name row] r1 r2 r3 r4
    set ox [expr {$x - $x1}]
    set oy [expr {[at $name up] > 0 ? $y - $r2 : $y - $r4}]
    getcell [at $name cell] child 0 0 parent [um $ox] [um $oy]
    identify $name
    dict set ::dev($name) x $ox
    dict set ::dev($name) y $oy
    dict set ::dev($name) flip $flip
}

proc left {name} {
    return [expr {[at $name x] + [lindex [at $name well] 0]}]
}

proc right {name} {
    return [expr {[at $name x] + [lindex [at $name well] 2]}]
}

proc extent {args} {
    set x1 [tcl::mathfunc::min {*}[lmap name $args {left $name}]]
    set x2 [tcl::mathfunc::max {*}[lmap name $args {right $name}]]
    return [list $x1 $x2]
}

proc grid {value} {
    return [expr {int(round($value / 5.0)) * 5}]
}

proc after {name gap} {
    return [expr {[right $name] + $gap}]
}

proc before {name gap next} {
    return [expr {[left $name] - $gap - [width $next]}]
}

# terminals

# Source and drain stripes alternate, the source first from the left, or
# from the right once flipped. The generated devices are symmetric, so a flip
# only exchanges the terminals of a device with an odd number of fingers.
proc stripes {name term} {
    set all [at $name stripes]
    set count [llength $all]
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        set k [expr {[at $name flip] ? $count - 1 - $i : $i}]
        if {($k % 2 == 0) == ($term eq "s")} { lappend found [expr {[at $name x] + [lindex $all $i]}] }
    }
    return $found
}

proc centre {name} {
    lassign [at $name pads] x1 x2
    return [expr {[at $name x] + ($x1 + $x2) / 2}]
}

# the stripe of term nearest the gate's centre, on a tie the left one, or the right once flipped
proc inner {name term} {
    set best ""
    set xs [stripes $name $term]
    if {[at $name flip]} { set xs [lreverse $xs] }
    foreach x $xs {
        if {$best eq "" || abs($x - [centre $name]) < abs($best - [centre $name])} { set best $x }
    }
    return $best
}

proc span {name} {
    lassign [at $name span] y1 y2
    return [list [expr {[at $name y] + $y1}] [expr {[at $name y] + $y2}]]
}

proc edge {name side} {
    lassign [at $name well] x1 y1 x2 y2
    return [expr {[at $name y] + ($side eq "top" ? $y2 : $y1)}]
}

# the ring's metal row, bottom and top
proc rail {name} {
    lassign [at $name row] r1 r2 r3 r4
    return [list [expr {[at $name y] + $r2}] [expr {[at $name y] + $r4}]]
}

# strap heights inside the stripes: near the gate, middle, near the ring
proc level {name which} {
    lassign [span $name] y1 y2
    set up [at $name up]
    switch $which {
        gate { return [expr {$up > 0 ? $y2 - 250 : $y1 + 250}] }
        ring { return [expr {$up > 0 ? $y1 + 250 : $y2 - 250}] }
        default { return [expr {($y1 + $y2) / 2}] }
    }
}

# wiring

proc stripevia {x y height} {
    rect metal1 [expr {$x - 130}] [expr {$y - $height / 2}] [expr {$x + 130}] [expr {$y + $height / 2}]
    rect via1 [expr {$x - 130}] [expr {$y - $height / 2 + 30}] [expr {$x + 130}] [expr {$y + $height / 2 - 30}]
}

# metal2 strap at y across the stripes of each listed terminal, out to the x values in reach
proc strap {net y terms {reach {}} {height 320}} {
    set xs $reach
    foreach {name term} $terms {
        foreach x [stripes $name $term] {
            stripevia $x $y $height
            lappend xs $x
        }
    }
    set half [expr {$height / 2}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 200}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 200}] [expr {$y + $half}] $net
}

# stripes of term run straight into the ring's metal row
proc ring {name term} {
    lassign [span $name] s1 s2
    lassign [at $name row] r1 r2 r3 r4
    set y [at $name y]
    foreach x [stripes $name $term] {
        if {[at $name up] > 0} {
            rect metal1 [expr {$x - 115}] [expr {$y + $r2}] [expr {$x + 115}] [expr {$s1 + 100}]
        } else {
            rect metal1 [expr {$x - 115}] [expr {$s2 - 100}] [expr {$x + 115}] [expr {$y + $r4}]
        }
    }
}

# poly contacts joined by a metal1 bar at their own height, which may run on
# past the last contact to the riser, then the riser across the ring to a via
# outside it
proc gatepin {name x net} {
    lassign [at $name pads] x1 x2 y1 y2
    set ox [at $name x]
    set oy [at $name y]
    set up [at $name up]
    set bar1 [expr {min($ox + $x1 - 5, $x - 130)}]
    set bar2 [expr {max($ox + $x2 + 5, $x + 130)}]
    rect metal1 $bar1 [expr {$oy + $y1 - 30}] $bar2 [expr {$oy + $y2 + 30}]
    set y [expr {$up > 0 ? [edge $name top] + 250 : [edge $name bottom] - 250}]
    rect metal1 [expr {$x - 130}] [expr {$oy + ($y1 + $y2) / 2}] [expr {$x + 130}] [expr {$y + $up * 160}]
    square via1 $x $y 260
    square metal2 $x $y 370 $net
    return $y
}

proc track {name net y x1 x2 {height 400}} {
    set ::track($name) [list $net $y $x1 $x2]
    set half [expr {$height / 2}]
    rect metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $net
}

# metal3 from a metal2 point at y to a metal4 track
proc drop {x y name} {
    lassign $::track($name) net ty x1 x2
    if {$x < $x1 + 200 || $x > $x2 - 200} { error "drop at [um $x] misses track $name" }
    set up [expr {$ty > $y ? 1 : -1}]
    square metal2 $x $y 370 $net
    square via2 $x $y 280
    rect metal3 [expr {$x - 170}] [expr {$y - $up * 200}] [expr {$x + 170}] [expr {$ty + $up * 200}] $net
    square via3 $x $ty 320
}

# metal3 between two tracks of one net
proc riser {x from to} {
    lassign $::track($from) net y1
    lassign $::track($to) other y2
    foreach name [list $from $to] {
        lassign $::track($name) - - x1 x2
        if {$x < $x1 + 200 || $x > $x2 - 200} { error "riser at [um $x] misses track $name" }
    }
    square via3 $x $y1 320
    rect metal3 [expr {$x - 170}] [expr {$y1 - 200}] [expr {$x + 170}] [expr {$y2 + 200}] $net
    square via3 $x $y2 320
}

# metal1 up to metal4 in one place
proc stack {x y net} {
    square via1 $x $y 260
    square metal2 $x $y 370 $net
    square via2 $x $y 280
    rect metal3 [expr {$x - 170}] [expr {$y - 400}] [expr {$x + 170}] [expr {$y + 400}] $net
    square via3 $x $y 320
}

# a ring's metal row to a track, dx from the gate's centre
proc tie {name track dx} {
    lassign [at $name row] r1 r2 r3 r4
    set x [expr {[centre $name] + $dx}]
    set y [expr {[at $name y] + ($r2 + $r4) / 2}]
    rect metal1 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}]
    square via1 $x $y 260
    drop $x $y $track
}

# a gate to its track, dx from the gate's centre
proc gate {name track {dx 0}} {
    set x [expr {[centre $name] + $dx}]
    drop $x [gatepin $name $x [lindex $::track($track) 0]] $track
}

# a source or drain to its track, dx from its inner stripe
proc term {name term track {dx 0} {where middle}} {
    set net [lindex $::track($track) 0]
    set x [expr {[inner $name $term] + $dx}]
    set y [level $name $where]
    strap $net $y [list $name $term] $x
    drop $x $y $track
}

proc pin {net layer x y {port 1}} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {$port} { port make }
}

# output devices

# An outer ring at the given distances (west south east north) from the
# device's own well to the ring's centre line: p+ in the substrate, or n+ in an
# n-well of its own. The ring's outer edge, with aside more to the west and
# east, becomes the outline that placement sees, and its metal row on the
# rail side, moved out by inset, the rail line.
proc guard {name type distances {inset 0} {aside 0}} {
    lassign [at $name well] x1 y1 x2 y2
    lassign $distances west south east north
    set l1 [expr {$x1 - $west}]
    set l2 [expr {$y1 - $south}]
    set l3 [expr {$x2 + $east}]
    set l4 [expr {$y2 + $north}]
    set half [expr {$type eq "n" ? 475 : 145}]
    if {[at $name up] > 0} {
        set row [list $l1 [expr {$l2 - 145 - $inset}] $l3 [expr {$l2 + 145}]]
    } else {
        set row [list $l1 [expr {$l4 - 145}] $l3 [expr {$l4 + 145 + $inset}]]
    }
    dict set ::dev($name) core [at $name well]
    dict set ::dev($name) guard [list $type [list $l1 $l2 $l3 $l4]]
    dict set ::dev($name) row $row
    dict set ::dev($name) well [list [expr {$l1 - $half - $aside}] [expr {min($l2 - $half, [lindex $row 1])}] \
        [expr {$l3 + $half + $aside}] [expr {max($l4 + $half, [lindex $row 3])}]]
}

# a strap's height, three tenths of the fingers' width
proc third {name} {
    lassign [span $name] low high
    return [expr {($high - $low) * 3 / 10 / 10 * 10}]
}

# four sides around a centre-line box, each half wide on either side of the
# line and shortened at both ends
proc frame {layer x1 y1 x2 y2 half {short 0}} {
    set from [expr {$half - $short}]
    rect $layer [expr {$x1 - $from}] [expr {$y1 - $half}] [expr {$x2 + $from}] [expr {$y1 + $half}]
    rect $layer [expr {$x1 - $from}] [expr {$y2 - $half}] [expr {$x2 + $from}] [expr {$y2 + $half}]
    rect $layer [expr {$x1 - $half}] [expr {$y1 - $from}] [expr {$x1 + $half}] [expr {$y2 + $from}]
    rect $layer [expr {$x2 - $half}] [expr {$y1 - $from}] [expr {$x2 + $half}] [expr {$y2 + $from}]
}

# centre line of a device's own ring, or of its outer ring
proc ringline {name {which own}} {
    if {$which eq "own"} {
        lassign [at $name ringline] x1 y1 x2 y2
    } else {
        lassign [lindex [at $name guard] 1] x1 y1 x2 y2
    }
    set ox [at $name x]
    set oy [at $name y]
    return [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

# the outer ring, contacted to metal1 along every side
proc rings {name} {
    set type [lindex [at $name guard] 0]
    lassign [ringline $name outer] x1 y1 x2 y2
    if {$type eq "n"} {
        frame nwell $x1 $y1 $x2 $y2 475
        set tap mvnsubdiff
    } else {
        set tap mvpsubdiff
    }
    frame $tap $x1 $y1 $x2 $y2 145
    frame locali $x1 $y1 $x2 $y2 85
    frame ${tap}cont $x1 $y1 $x2 $y2 85 400
    frame viali $x1 $y1 $x2 $y2 85 400
    frame metal1 $x1 $y1 $x2 $y2 145
}

# via1 along a ring's metal1 row
proc rowvia {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 160}] $x2 [expr {$y + 160}]
    rect via1 [expr {$x1 + 30}] [expr {$y - 130}] [expr {$x2 - 30}] [expr {$y + 130}]
}

# metal2 between two metal1 rows of one net, across a ring of another
proc bridge {x y1 y2 net} {
    foreach y [list $y1 $y2] {
        rect metal1 [expr {$x - 300}] [expr {$y - 160}] [expr {$x + 300}] [expr {$y + 160}]
        rect via1 [expr {$x - 270}] [expr {$y - 130}] [expr {$x + 270}] [expr {$y + 130}]
    }
    rect metal2 [expr {$x - 300}] [expr {min($y1, $y2) - 160}] [expr {$x + 300}] [expr {max($y1, $y2) + 160}] $net
}

# Poly contacts joined by a metal1 bar, which leaves on metal2, because the
# rings carry metal1 on the gate side too.
proc gateover {name track dx} {
    lassign [at $name pads] x1 x2 y1 y2
    set ox [at $name x]
    set oy [at $name y]
    set up [at $name up]
    set x [expr {[centre $name] + $dx}]
    set bar [expr {$oy + ($y1 + $y2) / 2}]
    rect metal1 [expr {$ox + $x1 - 5}] [expr {$oy + $y1 - 30}] [expr {$ox + $x2 + 5}] [expr {$oy + $y2 + 30}]
    rect metal1 [expr {$x - 300}] [expr {$bar - 130}] [expr {$x + 300}] [expr {$bar + 130}]
    rect via1 [expr {$x - 270}] [expr {$bar - 130}] [expr {$x + 270}] [expr {$bar + 130}]
    set y [expr {$up > 0 ? [edge $name top] + 250 : [edge $name bottom] - 250}]
    rect metal2 [expr {$x - 300}] [expr {$bar - $up * 130}] [expr {$x + 300}] [expr {$y + $up * 185}] [lindex $::track($track) 0]
    drop $x $y $track
}

# drain stripes on a metal2 strap with metal3 above it, both out to the bus
proc drains {name y height bus} {
    strap out $y [list $name d] [expr {$bus + 1200}] $height
    set x [expr {[lindex [stripes $name d] 0] - 200}]
    set half [expr {$height / 2}]
    rect metal3 $x [expr {$y - $half + 200}] $bus [expr {$y + $half - 200}] out
    rect via2 [expr {$x + 100}] [expr {$y - $half + 300}] [expr {$bus + 1100}] [expr {$y + $half - 300}]
}

# Source stripes on a metal2 strap that also covers the own ring's rail-side
# row, then via2 and via3 arrays over the whole strap to collectors on metal3
# and metal4. far is the collector's far edge, from the strap towards the rail.
proc sources {name net height far x1 x2} {
    lassign [span $name] low high
    lassign [ringline $name] r1 r2 r3 r4
    set up [at $name up]
    set y [expr {$up > 0 ? $low + $height / 2 : $high - $height / 2}]
    set inner [expr {$up > 0 ? $low + $height : $high - $height}]
    set row [expr {$up > 0 ? $r2 : $r4}]
    strap $net $y [list $name s] {} $height
    set xs [stripes $name s]
    set s1 [expr {[lindex $xs 0] - 200}]
    set s2 [expr {[lindex $xs end] + 200}]
    rowvia [expr {$s1 + 100}] [expr {$s2 - 100}] $row
    rect metal2 $s1 $inner $s2 [expr {$row - $up * 160}] $net
    rect via2 [expr {$s1 + 100}] [expr {$inner - $up * 100}] [expr {$s2 - 100}] [expr {$row - $up * 60}]
    rect metal3 $s1 $inner $s2 $far $net
    rect via3 [expr {$s1 + 100}] [expr {$inner - $up * 100}] [expr {$s2 - 100}] [expr {$far + $up * 100}]
    rect metal4 $x1 $inner $x2 $far $net
}

# spacing between nets on metal2 to metal4
proc check {} {
    set rules {metal2 140 metal3 300 metal4 300}
    set count [llength $::shapes]
    set faults 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::shapes $i] layer net ax1 ay1 ax2 ay2
        set space [dict get $rules $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::shapes $j] other onet bx1 by1 bx2 by2
            if {$other ne $layer || $onet eq $net} continue
            if {$bx1 < $ax2 + $space && $ax1 < $bx2 + $space && $by1 < $ay2 + $space && $ay1 < $by2 + $space} {
                puts "spacing: $layer $net ([um $ax1] [um $ay1] [um $ax2] [um $ay2]) and $onet ([um $bx1] [um $by1] [um $bx2] [um $by2])"
                incr faults
            }
        }
    }
    if {$faults} { error "$faults spacing faults between nets" }
}

# the generated cells and the top cell, then its GDS
proc finish {} {
    check
    set cells {}
    foreach name [array names ::dev] { lappend cells [at $name cell] }
    writeall force {*}[lsort -unique $cells] $::cell
    gds write [file join $::root build gds $::cell.gds]
    quit -noprompt
}
