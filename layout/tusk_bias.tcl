set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build layout tusk_bias]
file mkdir $work [file join $root build gds]
cd $work

# Magic would load the cell left by the last run and add to it.
foreach old [glob -nocomplain *.mag] { file delete $old }

# geometry helpers, all coordinates in nm

proc um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# rectangles of a written cell, by layer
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

# Gates come out on one side and the guard ring's metal on the other: nmos gates
# up with the ring tied below, pmos gates down with the ring tied above.
proc device {name model w l nf} {
    if {[string match *pfet* $model]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 1 topc 0 botc 1 viagt 100]
        set up -1
    } else {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf guard 1 topc 1 botc 0 viagb 100]
        set up 1
    }
    writeall force $cell
    set rects [magrects $cell.mag]

    set stripes {}
    foreach r [lsort -real -index 0 [layers $rects {ndiffc pdiffc mvndiffc mvpdiffc}]] {
        lappend stripes [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
        set span [list [lindex $r 1] [lindex $r 3]]
    }
    set pads [lsort -real -index 0 [layers $rects polycont]]
    set ring [lsort -real -index 1 [layers $rects {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}]]
    set row [expr {$up > 0 ? [lindex $ring 0] : [lindex $ring end]}]
    set far [expr {$up > 0 ? [lindex $ring end] : [lindex $ring 0]}]
    set well [lindex [layers $rects {nwell pwell}] 0]

    set ::dev($name) [dict create cell $cell up $up stripes $stripes span $span \
        pads [list [lindex $pads 0 0] [lindex $pads end 2] [lindex $pads 0 1] [lindex $pads 0 3]] \
        row [list [lindex $row 1] [lindex $row 3]] far [list [lindex $far 1] [lindex $far 3]] \
        well $well flip 0 x 0 y 0]
}

# x is the left edge of the well, y the bottom of the ring's metal row
proc place {name x y {flip 0}} {
    set d $::dev($name)
    set ox [expr {$x - [lindex [dict get $d well] 0]}]
    set oy [expr {$y - [lindex [dict get $d row] 0]}]
    getcell [dict get $d cell] child 0 0 parent [um $ox] [um $oy]
    identify $name
    dict set ::dev($name) x $ox
    dict set ::dev($name) y $oy
    dict set ::dev($name) flip $flip
}

proc at {name key} {
    return [dict get $::dev($name) $key]
}

# source and drain stripes alternate, s first from the left unless flipped
proc stripes {name term} {
    set index [expr {($term eq "s") == ([at $name flip] == 0) ? 0 : 1}]
    set found {}
    foreach x [lrange [at $name stripes] 0 end] {
        if {$index % 2 == 0} { lappend found [expr {[at $name x] + $x}] }
        incr index
    }
    return $found
}

proc span {name} {
    lassign [at $name span] y1 y2
    return [list [expr {[at $name y] + $y1}] [expr {[at $name y] + $y2}]]
}

proc row {name} {
    lassign [at $name row] y1 y2
    return [list [expr {[at $name y] + $y1}] [expr {[at $name y] + $y2}]]
}

proc edge {name side} {
    lassign [at $name well] x1 y1 x2 y2
    switch $side {
        left { return [expr {[at $name x] + $x1}] }
        right { return [expr {[at $name x] + $x2}] }
        bottom { return [expr {[at $name y] + $y1}] }
        top { return [expr {[at $name y] + $y2}] }
    }
}

proc centre {name} {
    lassign [at $name pads] x1 x2
    return [expr {[at $name x] + ($x1 + $x2) / 2}]
}

# heights of the strap rows inside the stripes, counted from the gate side
proc level {name which} {
    lassign [span $name] y1 y2
    if {[at $name up] > 0} {
        return [expr {$which eq "near" ? $y2 - 250 : ($which eq "far" ? $y1 + 250 : ($y1 + $y2) / 2)}]
    }
    return [expr {$which eq "near" ? $y1 + 250 : ($which eq "far" ? $y2 - 250 : ($y1 + $y2) / 2)}]
}

# via1 on a stripe, with metal1 grown to its enclosure
proc stripevia {x y} {
    rect metal1 [expr {$x - 130}] [expr {$y - 160}] [expr {$x + 130}] [expr {$y + 160}]
    square via1 $x $y 260
}

# metal2 strap at y over the listed stripes, reaching out to the x values in reach
proc strap {y terms {reach {}} {height 320}} {
    set xs $reach
    foreach {name term} $terms {
        foreach x [stripes $name $term] {
            stripevia $x $y
            lappend xs $x
        }
    }
    set half [expr {$height / 2}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 200}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 200}] [expr {$y + $half}]
}

# stripes of term run straight into the ring's metal row
proc toring {name term} {
    lassign [span $name] s1 s2
    lassign [row $name] r1 r2
    foreach x [stripes $name $term] {
        if {[at $name up] > 0} {
            rect metal1 [expr {$x - 115}] $r1 [expr {$x + 115}] [expr {$s1 + 100}]
        } else {
            rect metal1 [expr {$x - 115}] [expr {$s2 - 100}] [expr {$x + 115}] $r2
        }
    }
}

# poly contacts joined, then a metal1 riser across the ring to a via stack outside it
proc gate {name x} {
    lassign [at $name pads] x1 x2 y1 y2
    set ox [at $name x]
    set oy [at $name y]
    rect metal1 [expr {$ox + $x1 - 5}] [expr {$oy + $y1 - 30}] [expr {$ox + $x2 + 5}] [expr {$oy + $y2 + 30}]
    set y [expr {[at $name up] > 0 ? [edge $name top] + 250 : [edge $name bottom] - 250}]
    rect metal1 [expr {$x - 130}] [expr {$oy + ($y1 + $y2) / 2}] [expr {$x + 130}] [expr {$y + [at $name up] * 160}]
    square via1 $x $y 260
    square metal2 $x $y 370
    return $y
}

# metal3 from a metal2 point at y1 to the metal4 track at y2
proc drop {x y1 y2} {
    set up [expr {$y2 > $y1 ? 1 : -1}]
    square via2 $x $y1 280
    rect metal3 [expr {$x - 170}] [expr {$y1 - $up * 200}] [expr {$x + 170}] [expr {$y2 + $up * 200}]
    square via3 $x $y2 320
}

# metal1 up to metal4 in one place
proc stack {x y} {
    square via1 $x $y 260
    square metal2 $x $y 370
    square via2 $x $y 280
    square via3 $x $y 320
    rect metal3 [expr {$x - 170}] [expr {$y - 400}] [expr {$x + 170}] [expr {$y + 400}]
}

proc track {net y x1 x2 {height 600}} {
    set ::track($net) $y
    set half [expr {$height / 2}]
    rect metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make
}

# devices
device XM1 nfet_01v8 10 4 1
device XM2 nfet_01v8 10 1 1
device XM3 nfet_01v8 0.42 1 1
device XM4 nfet_01v8 2.5 4 1
device XM5 pfet_01v8 1 2 1
device XM6 pfet_01v8 1 2 1
device XM7 nfet_01v8 0.42 6 1

units microns
load tusk_bias
box 0 0 0 0

# placement
set gap 0
place XM7 0 0
place XM4 [expr {[edge XM7 right] + $gap}] 0
place XM1 [expr {[edge XM4 right] + $gap}] 0
place XM2 [expr {[edge XM1 right] + $gap}] 0
place XM3 [expr {[edge XM2 right] + $gap}] 0
set right [edge XM3 right]

set channel [expr {[edge XM1 top] + 600}]
set top [expr {$channel + 4800}]
place XM5 [edge XM4 left] $top
place XM6 [expr {[edge XM5 right]}] $top
lassign [row XM5] vdd1 vdd2

# tracks
track vss 0 0 $right 1200
track nbias [expr {$channel + 700}] 0 $right
track ibias [expr {$channel + 1600}] 0 $right
track ncas [expr {$channel + 2500}] 0 $right
track load [expr {$channel + 3400}] 0 $right
track vdd [expr {($vdd1 + $vdd2) / 2}] 0 $right 1200

# vss: rings and sources
lassign [row XM1] r1 r2
rect metal1 0 [expr {$r1 - 300}] $right $r2
foreach x [list 1000 [expr {$right / 2}] [expr {$right - 1000}]] { stack $x [expr {($r1 - 300 + $r2) / 2}] }
toring XM1 s
toring XM4 s
toring XM7 s

# vdd: ring, sources, the gate of XM3
rect metal1 [edge XM5 left] $vdd1 [edge XM6 right] [expr {$vdd2 + 300}]
foreach x [list [expr {[edge XM5 left] + 1000}] [expr {[edge XM6 right] - 1000}]] { stack $x [expr {($vdd1 + $vdd2 + 300) / 2}] }
toring XM5 s
toring XM6 s
drop [centre XM3] [gate XM3 [centre XM3]] $::track(vdd)

# drain: reference to its cascode
strap [level XM1 mid] {XM1 d XM2 s}

# nbias: reference and cascode-bias gates, the feed device
drop [centre XM1] [gate XM1 [centre XM1]] $::track(nbias)
drop [centre XM4] [gate XM4 [centre XM4]] $::track(nbias)
set x [stripes XM3 d]
strap [level XM3 mid] {XM3 d} [expr {$x + 500}]
drop [expr {$x + 500}] [level XM3 mid] $::track(nbias)

# ibias
set x [stripes XM2 d]
strap [level XM2 near] {XM2 d}
drop $x [level XM2 near] $::track(ibias)
set x [stripes XM3 s]
strap [level XM3 mid] {XM3 s} [expr {$x - 500}]
drop [expr {$x - 500}] [level XM3 mid] $::track(ibias)

# ncas: cascode gate, diode
drop [centre XM2] [gate XM2 [centre XM2]] $::track(ncas)
drop [centre XM7] [gate XM7 [centre XM7]] $::track(ncas)
set x [stripes XM7 d]
strap [level XM7 mid] {XM7 d} [expr {$x + 600}]
drop [expr {$x + 600}] [level XM7 mid] $::track(ncas)
set x [stripes XM6 d]
strap [level XM6 mid] {XM6 d}
drop $x [level XM6 mid] $::track(ncas)

# load: diode and mirror gates
drop [centre XM5] [gate XM5 [centre XM5]] $::track(load)
drop [centre XM6] [gate XM6 [centre XM6]] $::track(load)
set x [stripes XM5 d]
strap [level XM5 mid] {XM5 d}
drop $x [level XM5 mid] $::track(load)
set x [stripes XM4 d]
strap [level XM4 near] {XM4 d}
drop $x [level XM4 near] $::track(load)

# ports
pin vss metal4 500 0
pin vdd metal4 500 $::track(vdd)
pin nbias metal4 500 $::track(nbias)
pin ibias metal4 500 $::track(ibias)

set cells {}
foreach name [array names ::dev] { lappend cells [at $name cell] }
writeall force {*}[lsort -unique $cells] tusk_bias
gds write [file join $root build gds tusk_bias.gds]
quit -noprompt
