set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build layout tusk_channel]
file mkdir $work [file join $root build gds]
cd $work

# Magic would load the cell left by the last run and add to it.
foreach old [glob -nocomplain *.mag] { file delete $old }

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
# the other side, where the row's rail runs.
proc device {name model w l nf facing} {
    set up [expr {$facing eq "up" ? 1 : -1}]
    if {$up > 0} {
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

    set ::dev($name) [dict create cell $cell up $up stripes $stripes span $span \
        pads [list [lindex $pads 0 0] [lindex $pads end 2] [lindex $pads 0 1] [lindex $pads 0 3]] \
        row [list [lindex $row 0] [lindex $row 1] [lindex $row 2] [lindex $row 3]] \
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

# a pmos of row 3 above an nmos of row 4, both centred in a column ending at right
proc column {upper lower right} {
    set wide [expr {max([width $upper], [width $lower]) + $::gap}]
    set middle [expr {$right - $wide / 2}]
    place $upper [grid [expr {$middle - [width $upper] / 2}]] $::row3
    place $lower [grid [expr {$middle - [width $lower] / 2}]] $::row4
    return [grid [expr {$right - $wide}]]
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

# the ring's metal row widened away from the device, and dropped to a track at
# the given distances from the row's left end
proc supply {name track offsets} {
    lassign [at $name row] r1 r2 r3 r4
    set ox [at $name x]
    set oy [at $name y]
    set up [at $name up]
    set y1 [expr {$up > 0 ? $oy + $r2 - 200 : $oy + $r2}]
    set y2 [expr {$up > 0 ? $oy + $r4 : $oy + $r4 + 200}]
    rect metal1 [expr {$ox + $r1}] $y1 [expr {$ox + $r3}] $y2
    set y [expr {($y1 + $y2) / 2}]
    foreach offset $offsets {
        set x [expr {$ox + $r1 + $offset}]
        square via1 $x $y 260
        drop $x $y $track
    }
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

# sizes, from the block schematics
device S1 pfet_01v8 0.84 0.15 1 up
device S2 nfet_01v8 0.42 0.15 1 up
device S3 nfet_01v8 10 4 2 up
device S4 nfet_01v8 1 0.5 1 up
device S5 nfet_01v8 1 0.5 1 up
device S6 nfet_g5v0d10v5 4 0.5 1 up
device S7 nfet_g5v0d10v5 4 0.5 1 up

device M1 nfet_g5v0d10v5 1 0.5 1 up
device M2 pfet_g5v0d10v5 2 0.5 1 down
device M3 pfet_g5v0d10v5 5 0.5 4 down
device M4 pfet_g5v0d10v5 4 0.5 1 down
device M5 nfet_g5v0d10v5 1 0.5 1 up
device M6 nfet_g5v0d10v5 2 0.5 1 up
device M7 nfet_g5v0d10v5 1 0.5 1 up
device M8 pfet_g5v0d10v5 2 0.5 1 down
device M9 pfet_g5v0d10v5 5 0.5 4 down
device M10 pfet_g5v0d10v5 4 0.5 1 down
device M11 nfet_g5v0d10v5 1 0.5 1 up
device M12 nfet_g5v0d10v5 2 0.5 1 up
device M13 pfet_g5v0d10v5 0.42 10 1 down
device M14 pfet_g5v0d10v5 0.42 10 1 down
device M15 pfet_g5v0d10v5 4 0.5 1 down
device M16 pfet_g5v0d10v5 4 0.5 1 down

device R1 nfet_g5v0d10v5 0.42 4 1 up
device R2 pfet_g5v0d10v5 0.42 4 1 down
device R3 nfet_g5v0d10v5 0.42 4 1 up
device R4 pfet_g5v0d10v5 0.42 4 1 down

device inp pfet_g5v0d10v5 2 0.5 1 up
device inn nfet_g5v0d10v5 1 0.5 1 down
device pdp pfet_g5v0d10v5 6 0.5 1 up
device pdn nfet_g5v0d10v5 3 0.5 1 down
device ndp pfet_g5v0d10v5 6 0.5 1 up
device ndn nfet_g5v0d10v5 3 0.5 1 down
device pgp pfet_g5v0d10v5 10 0.5 2 up
device pgh pfet_g5v0d10v5 2 0.5 1 up
device pgs nfet_g5v0d10v5 10 0.5 2 down
device pgn nfet_g5v0d10v5 10 0.5 2 down
device ngp pfet_g5v0d10v5 12 0.5 2 up
device ngs pfet_g5v0d10v5 12 0.5 2 up
device ngn nfet_g5v0d10v5 8 0.5 1 down
device ngh nfet_g5v0d10v5 1 0.5 1 down
device snp pfet_g5v0d10v5 2 0.5 1 up
device snn nfet_g5v0d10v5 4 0.5 1 down
device spp pfet_g5v0d10v5 8 0.5 1 up
device spn nfet_g5v0d10v5 1 0.5 1 down
device outp pfet_g5v0d10v5 10 0.5 20 up
device outn nfet_g5v0d10v5 8 0.5 12 down

units microns
load tusk_channel
box values 0 0 0 0

# floorplan: row 1 holds the nmos of the shifter and row 2 its pmos, both
# mirrored about the axis; rows 3 and 4 hold the buffer, the output pair at
# the right edge. Rows 2 and 3 share the high-side rail. The tail reaches
# into the tracks above row 1, which run over it on metal4.
set axis 40000
set gap 200
set split 1000
set pitch 700
set row1 0
set channel1 [expr {$row1 + [tallest S1 S2 S4 S5 S6 S7 M1 M5 M6 M7 M11 M12 R1 R3] + 900}]
set row2 [expr {$channel1 + 10 * $pitch + 500 + [tallest M2 M3 M4 M8 M9 M10 M13 M14 M15 M16 R2 R4]}]
set row3 [expr {$row2 + 800}]
set channel2 [expr {$row3 + [tallest inp pdp ndp pgp pgh ngp ngs snp spp outp] + 900}]
set row4 [expr {$channel2 + 5 * $pitch + 500 + [tallest inn pdn ndn pgs pgn ngn ngh snn spn outn]}]

# placement, row 1
place S4 [expr {$axis - 100 - [width S4]}] $row1
place S6 [before S4 $split S6] $row1 1
place M1 [before S6 $gap M1] $row1 1
place M5 [before M1 $gap M5] $row1 1
place M6 [before M5 $gap M6] $row1 1
place R1 [before M6 $gap R1] $row1 1
place S3 [before R1 $split S3] $row1
place S5 [expr {$axis + 100}] $row1
place S7 [after S5 $split] $row1
place M7 [after S7 $gap] $row1
place M11 [after M7 $gap] $row1
place M12 [after M11 $gap] $row1
place R3 [after M12 $gap] $row1
place S2 [after R3 $split] $row1
place S1 [after S2 600] $row1

# row 2
place M4 [expr {$axis - [width M4]}] $row2 1
place M2 [before M4 0 M2] $row2 1
place M3 [before M2 0 M3] $row2 1
place M16 [before M3 0 M16] $row2 1
place R2 [before M16 0 R2] $row2 1
place M13 [before R2 0 M13] $row2 1
place M10 $axis $row2
place M8 [after M10 0] $row2
place M9 [after M8 0] $row2
place M15 [after M9 0] $row2
place R4 [after M15 0] $row2
place M14 [after R4 0] $row2

set west [expr {min([left S3], [left M13]) - 2000}]
set east [expr {max([right S1], [right M14])}]

# rows 3 and 4 in columns from the right edge, each pmos above the nmos of
# the same nets so that their drops to the tracks between them coincide
set x [column outp outn $east]
set x [column spp spn $x]
set x [column pgp pgn $x]
set x [column pgh pgs $x]
set x [column snp snn $x]
set x [column ngs ngh $x]
set x [column ngp ngn $x]
set x [column ndp ndn $x]
set x [column pdp pdn $x]
set x [column inp inn $x]

set east [expr {$east + 3200}]

# One n-well under rows 2 and 3, so that no gap between two high-side wells
# is narrower than the 2 um that the kit asks for.
set upper {M2 M3 M4 M8 M9 M10 M13 M14 M15 M16 R2 R4 inp pdp ndp pgp pgh ngp ngs snp spp outp}
set bottom [tcl::mathfunc::min {*}[lmap name $upper {edge $name bottom}]]
set top [tcl::mathfunc::max {*}[lmap name $upper {edge $name top}]]
rect nwell {*}[lindex [extent {*}$upper] 0] $bottom [lindex [extent {*}$upper] 1] $top

# tracks
for {set i 0} {$i < 10} {incr i} { set t($i) [expr {$channel1 + 300 + $i * $pitch}] }
track nbias nbias $t(0) $west [right S3]
track ca ca $t(0) [left M1] [right S6]
track sb sb $t(0) [left S5] [right S7]
track common common $t(1) [left S3] [right S5]
track cb cb $t(1) [left S7] [right M7]
track sa sa $t(2) [left S6] [right S4]
track nb nb $t(2) [expr {$axis + 400}] [right M12]
track vss1 vss $t(2) $west [expr {[left M13] + 2000}]
track na na $t(3) [left M6] [expr {$axis - 400}]
track dn dn $t(3) [expr {$axis + 400}] [expr {[right S1] + 600}]
track d d $t(4) $west [expr {[right S1] + 600}]
track vdd vdd $t(5) $west $east
track pa pa $t(6) [left M13] [right M15]
track pb pb $t(7) [left M16] [right M14]
track ln ln $t(8) [left R1] [right R3]
track lp1 lp $t(9) [left R1] [right R3]

for {set i 0} {$i < 5} {incr i} { set u($i) [expr {$channel2 + 300 + $i * $pitch}] }
set riser [centre inp]
track lp2 lp $u(0) {*}[extent inp inn]
track ndrive ndrive $u(0) {*}[extent ndp ngp ndn ngn]
track ng_n ng_n $u(0) {*}[extent snp pgh snn pgs]
track a_n a_n $u(1) {*}[extent inp ndp inn ndn]
track pg_n pg_n $u(1) {*}[extent ngs spp ngh spn]
track pdrive pdrive $u(2) {*}[extent pdp pgp pdn pgn]
track ng ng $u(3) {*}[extent ngp outp ngn outn]
track pg pg $u(4) {*}[extent pgh outp pgs outn]

# supplies: vss rails below row 1 and above row 4, vhs between rows 2 and 3
track vss0 vss -300 $west $east 1600
track vss4 vss [expr {$row4 + 300}] $west $east 1600
track vhs vhs [expr {($row2 + $row3) / 2}] $west $east 1600
rect metal1 [left S3] -300 [right S2] 170
rect metal1 [left inn] [expr {$row4 - 170}] [right outn] [expr {$row4 + 300}]
rect metal1 [left M13] [expr {$row2 - 170}] [right M14] [expr {$row2 + 300}]
rect metal1 [left M13] [expr {$row2 - 170}] [expr {[left outp] + 100}] [expr {$row3 + 170}]
for {set x [expr {[left S3] + 600}]} {$x < [right S2] - 400} {incr x 4000} { stack $x -65 vss }
for {set x [expr {[left inn] + 600}]} {$x < [right outn] - 400} {incr x 4000} { stack $x [expr {$row4 + 65}] vss }
for {set x [expr {[left M13] + 600}]} {$x < [left outp] - 400} {incr x 3000} {
    if {abs($x - $riser) > 1000} { stack $x [expr {($row2 + $row3) / 2}] vhs }
}
rect metal3 $west -1100 [expr {$west + 1600}] [expr {$row4 + 1100}] vss
foreach y [list -300 $t(2) [expr {$row4 + 300}]] {
    rect via3 [expr {$west + 200}] [expr {$y - 160}] [expr {$west + 1400}] [expr {$y + 160}]
}

# vss: sources of the nmos, gates of the diode resets
foreach name {S2 S3 M5 M6 M11 M12 R1 R3 inn pdn ndn pgn ngn ngh snn spn outn} { ring $name s }
gate M13 vss1 [expr {[left M13] + 1700 - [centre M13]}]
gate M14 vss0 [expr {[right M14] - 1700 - [centre M14]}]

# vhs: sources of the pmos, the output pmos on a strap of its own
foreach name {M2 M3 M4 M8 M9 M10 M13 M14 M15 M16 R2 R4 inp pdp ndp pgp pgh ngp snp spp outp} { ring $name s }
supply outp vhs {400 4840 6840 8840 10840 12840}

# inverse of d, tail, steering pair, cascodes
gate S1 d
gate S2 d
gate S4 d
term S1 d dn 700
term S2 d dn 700
gate S5 dn
ring S1 s
tie S1 vdd -700
gate S3 nbias 1000
term S3 d common 0 gate
term S4 s common -300
term S5 s common -300
term S4 d sa 300
term S6 s sa 300
term S5 d sb 300
term S7 s sb -300
gate S6 vdd
gate S7 vdd
term S6 d ca -300
term S7 d cb 300

# mirror, branch a
term M1 s ca 300
term M1 d pa -300
gate M1 ln
gate M2 pa
term M2 d pa -300
gate M3 pa
gate M4 pa
term M4 d na -300
gate M5 na
term M5 d na -300
gate M6 na
term M6 d ln -300
term M13 d pa 1500
gate M15 pa
term M16 d pa -300
gate M16 pb

# mirror, branch b
term M7 s cb -300
term M7 d pb 300
gate M7 lp1
gate M8 pb
term M8 d pb 300
gate M9 pb
gate M10 pb
term M10 d nb 300
gate M11 nb
term M11 d nb 300
gate M12 nb
term M12 d lp1 300
term M14 d pb -1500
term M15 d pb 300

# outputs of the mirror and the latch
term M3 d lp1 -1580
term M9 d ln 1580
gate R1 ln
term R1 d lp1 300
gate R2 ln
term R2 d lp1 300
gate R3 lp1
term R3 d ln -300
gate R4 lp1
term R4 d ln -300

riser $riser lp1 lp2

# buffer input and predrivers
gate inp lp2
gate inn lp2
term inp d a_n 300
term inn d a_n 300
gate pdp a_n
gate pdn a_n
term pdp d pdrive 300
term pdn d pdrive 300
gate ndp a_n
gate ndn a_n
term ndp d ndrive 300
term ndn d ndrive 300

# nmos gate: the pmos stack, the pull-down, the holder
gate ngp ndrive
gate ngn ndrive
strap ng_stack [level ngp ring] {ngp d ngs s}
term ngn d ng 300
gate ngs pg_n -500
gate ngh pg_n -500
term ngs d ng 300 gate
term ngh d ng -95

# pmos gate: the pull-up, the holder, the nmos stack
gate pgp pdrive -500
gate pgn pdrive -500
term pgp d pg 300 gate
strap pg_stack [level pgn ring] {pgs s pgn d}
gate pgh ng_n -500
gate pgs ng_n -500
term pgh d pg -95
term pgs d pg 300 gate

# gate sensing
gate snp ng
gate snn ng
term snp d ng_n 300
term snn d ng_n 300
gate spp pg
gate spn pg
term spp d pg_n 300
term spn d pg_n 300

# output pair: wide drain straps to a metal3 bus at the edge
gate outp pg -1580
gate outn ng 1580
set bus [expr {[right outp] + 200}]
set outhigh [level outp middle]
set outlow [level outn middle]
strap out $outhigh {outp d} [expr {$bus + 1200}] 3000
strap out $outlow {outn d} [expr {$bus + 1200}] 2400
rect metal3 $bus [expr {$outhigh - 1500}] [expr {$bus + 2600}] [expr {$outlow + 1200}] out
rect via2 [expr {$bus + 100}] [expr {$outhigh - 1400}] [expr {$bus + 1300}] [expr {$outhigh + 1400}]
rect via2 [expr {$bus + 100}] [expr {$outlow - 1100}] [expr {$bus + 1300}] [expr {$outlow + 1100}]

check

# ports
pin vss metal3 [expr {$west + 800}] [expr {$row2 - 2000}]
pin vhs metal4 [expr {$east - 800}] [lindex $::track(vhs) 1]
pin d metal4 [expr {$west + 2500}] $t(4)
pin vdd metal4 [expr {$west + 2500}] $t(5)
pin nbias metal4 [expr {$west + 2500}] $t(0)
pin out metal3 [expr {$bus + 1900}] [expr {($outhigh + $outlow) / 2}]

# The latch node is named in the top cell, so that benches can probe it in an
# extraction that does not match the schematic.
pin lp metal4 [expr {[lindex $::track(lp1) 2] + 500}] [lindex $::track(lp1) 1] 0

set cells {}
foreach name [array names ::dev] { lappend cells [at $name cell] }
writeall force {*}[lsort -unique $cells] tusk_channel
gds write [file join $root build gds tusk_channel.gds]
quit -noprompt
