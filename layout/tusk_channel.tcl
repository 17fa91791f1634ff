source [file join [file dirname [info script]] draw.tcl]
begin tusk_channel

# a pmos of row 3 above an nmos of row 4, both centred in a column ending at right
proc column {upper lower right {flipped {}}} {
    set wide [expr {max([width $upper], [width $lower]) + $::gap}]
    set middle [expr {$right - $wide / 2}]
    place $upper [grid [expr {$middle - [width $upper] / 2}]] $::row3 [expr {$upper in $flipped}]
    place $lower [grid [expr {$middle - [width $lower] / 2}]] $::row4 [expr {$lower in $flipped}]
    return [grid [expr {$right - $wide}]]
}

# sizes, from the block schematics
device S1 pfet_01v8 3.36 0.15 1 up
device S2 nfet_01v8 1.68 0.15 1 up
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
device M6 nfet_g5v0d10v5 4 0.5 1 up
device M7 nfet_g5v0d10v5 1 0.5 1 up
device M8 pfet_g5v0d10v5 2 0.5 1 down
device M9 pfet_g5v0d10v5 5 0.5 4 down
device M10 pfet_g5v0d10v5 4 0.5 1 down
device M11 nfet_g5v0d10v5 1 0.5 1 up
device M12 nfet_g5v0d10v5 4 0.5 1 up
device M13 pfet_g5v0d10v5 0.42 10 1 down
device M14 pfet_g5v0d10v5 0.42 10 1 down
device M15 pfet_g5v0d10v5 4 0.5 1 down
device M16 pfet_g5v0d10v5 4 0.5 1 down
device M17 pfet_g5v0d10v5 0.42 0.5 1 up
device M18 nfet_g5v0d10v5 0.42 0.5 1 down
device M19 nfet_g5v0d10v5 0.42 0.5 1 up
device M20 nfet_g5v0d10v5 0.42 0.5 1 up
device M21 nfet_g5v0d10v5 1 0.5 1 up
device M22 nfet_g5v0d10v5 1 0.5 1 up
device M23 pfet_g5v0d10v5 4 0.5 1 up
device M24 nfet_g5v0d10v5 2 0.5 1 down
device M25 nfet_g5v0d10v5 0.42 0.5 1 up
device M26 nfet_g5v0d10v5 0.42 0.5 1 up

device R1 nfet_g5v0d10v5 1 0.5 1 up
device R2 pfet_g5v0d10v5 0.42 4 1 down
device R3 nfet_g5v0d10v5 1 0.5 1 up
device R4 pfet_g5v0d10v5 0.42 4 1 down

device inp pfet_g5v0d10v5 2 0.5 1 up
device inn nfet_g5v0d10v5 1 0.5 1 down
device pdp pfet_g5v0d10v5 6 0.5 1 up
device pdn nfet_g5v0d10v5 3 0.5 1 down
device ndp pfet_g5v0d10v5 6 0.5 1 up
device ndn nfet_g5v0d10v5 3 0.5 1 down
device pgp pfet_g5v0d10v5 10 0.5 2 up
device pgh pfet_g5v0d10v5 0.42 0.5 1 up
device pgn nfet_g5v0d10v5 10 0.5 2 down
device pgk nfet_g5v0d10v5 2 0.5 1 down
device pgs nfet_g5v0d10v5 10 0.5 2 down
device ngp pfet_g5v0d10v5 12 0.5 2 up
device ngs pfet_g5v0d10v5 12 0.5 2 up
device ngk pfet_g5v0d10v5 6 0.5 1 up
device ngn nfet_g5v0d10v5 8 0.5 1 down
device ngh nfet_g5v0d10v5 0.42 0.5 1 down
device snp pfet_g5v0d10v5 0.42 1.2 1 up
device snn nfet_g5v0d10v5 6 0.5 2 down
device spp pfet_g5v0d10v5 8 0.5 3 up
device spn nfet_g5v0d10v5 0.42 1.5 1 down
device cnp pfet_g5v0d10v5 0.7 0.5 1 up
device cnn nfet_g5v0d10v5 1 0.5 1 down
device dnp pfet_g5v0d10v5 2 0.5 1 up
device dnn nfet_g5v0d10v5 2 0.5 1 down
device cpp pfet_g5v0d10v5 3 0.5 1 up
device cpn nfet_g5v0d10v5 0.42 0.5 1 down
device dpp pfet_g5v0d10v5 4 0.5 1 up
device dpn nfet_g5v0d10v5 1 0.5 1 down
device outp pfet_g5v0d10v5 10 0.5 20 up all
device outn nfet_g5v0d10v5 8 0.5 12 down all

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
set channel1 [expr {$row1 + [tallest S1 S2 S4 S5 S6 S7 M1 M5 M6 M7 M11 M12 M19 M20 M21 M22 M25 M26 R1 R3] + 900}]
set row2 [expr {$channel1 + 14 * $pitch + 500 + [tallest M2 M3 M4 M8 M9 M10 M13 M14 M15 M16 R2 R4]}]
set row3 [expr {$row2 + 800}]

# The output pmos has an n-well of its own, kept the kit's 2 um of high-side
# well spacing from the wells of rows 2 and 3, inside a p+ ring that keeps
# 0.76 um from their n+ rings. The output nmos sits in an n-well ring, which
# stays 1 um inside the cell's top edge so that a mirrored neighbour's ring
# can share the vss rail.
set lower {M2 M3 M4 M8 M9 M10 M13 M14 M15 M16 R2 R4}
set above [tcl::mathfunc::max {*}[lmap name $lower {expr {[lindex [at $name well] 3] - [lindex [at $name row] 3]}}]]
guard outp p [list 1300 [expr {$above + 2050 - ($row3 - $row2) - 145 - 300}] 1000 1000] 300 500
guard outn n {900 900 900 900} 300
set channel2 [expr {$row3 + [tallest M17 M23 inp pdp ndp pgp pgh ngp ngs ngk snp spp cnp dnp cpp dpp outp] + 900}]
set row4 [expr {$channel2 + 7 * $pitch + 500 + [tallest M18 M24 inn pdn ndn pgs pgn pgk ngn ngh snn spn cnn dnn cpn dpn outn]}]

# placement, row 1
place S4 [expr {$axis - 100 - [width S4]}] $row1
place S6 [before S4 $split S6] $row1 1
place M1 [before S6 $gap M1] $row1 1
place M21 [before M1 $gap M21] $row1 1
place M19 [before M21 $gap M19] $row1 1
place M26 [before M19 $gap M26] $row1 1
place M5 [before M26 $gap M5] $row1 1
place M6 [before M5 $gap M6] $row1 1
place R1 [before M6 $gap R1] $row1 1
place S3 [before R1 $split S3] $row1
place S5 [expr {$axis + 100}] $row1
place S7 [after S5 $split] $row1
place M7 [after S7 $gap] $row1
place M22 [after M7 $gap] $row1
place M20 [after M22 $gap] $row1
place M25 [after M20 $gap] $row1
place M11 [after M25 $gap] $row1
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
# The predriver columns end 36.95 um east of M13, which keeps the drops of
# M17, M18, M23 and M24 clear of the a_p and a_nn risers over M13. The sense
# and output columns follow east of them, the output pair with its outer
# rings.
set east [expr {[left M13] + 36950}]
foreach {pmos nmos} {spp spn cpp cpn dpp dpn snp snn cnp cnn dnp dnn outp outn} {
    set east [expr {$east + [grid [expr {max([width $pmos], [width $nmos]) + $gap}]]}]
}

# rows 3 and 4 in columns from the right edge, each pmos above the nmos of
# the same nets so that their drops to the tracks between them coincide
set x [column outp outn $east]
set x [column spp spn $x]
set x [column cpp cpn $x]
set x [column dpp dpn $x]
set x [column snp snn $x]
set x [column cnp cnn $x]
set x [column dnp dnn $x]
set x [column pgp pgn $x]
set x [column pgh pgs $x]
set x [column ngk pgk $x ngk]
set x [column ngs ngh $x]
set x [column ngp ngn $x]
set x [column ndp ndn $x]
set x [column pdp pdn $x]
set x [column inp inn $x]
set x [column M23 M24 $x]
set x [column M17 M18 $x]

set east [expr {$east + 3200}]

# One n-well under rows 2 and 3, so that no gap between two high-side wells
# is narrower than the 2 um that the kit asks for.
# The output pmos is left out of it.
set upper {M17 M23 inp pdp ndp pgp pgh ngp ngs ngk snp spp cnp dnp cpp dpp}
set bottom [tcl::mathfunc::min {*}[lmap name $lower {edge $name bottom}]]
set middle [tcl::mathfunc::max {*}[lmap name $lower {edge $name top}]]
set top [tcl::mathfunc::max {*}[lmap name $upper {edge $name top}]]
lassign [extent {*}$lower {*}$upper] x1 x2
rect nwell $x1 $bottom $x2 $middle
rect nwell $x1 $bottom [lindex [extent {*}$upper] 1] $top

# tracks
# a_p and a_nn cross row 2 over the long reset device M13
set riser_p [expr {([left M13] + [right M13]) / 2 - 300}]
set riser_nn [expr {$riser_p + 1000}]
for {set i 0} {$i < 14} {incr i} { set t($i) [expr {$channel1 + 300 + $i * $pitch}] }
track nbias nbias $t(0) $west [right S3]
track ca ca $t(0) [left M21] [right S6]
track sb sb $t(0) [left S5] [right S7]
track common common $t(1) [left S3] [right S5]
track cb cb $t(1) [left S7] [right M22]
track sa sa $t(2) [left S6] [right S4]
track vss1 vss $t(2) $west [expr {[left M13] + 4000}]
track na na $t(3) [left M6] [expr {$axis - 400}]
track d d $t(4) $west [expr {[right S1] + 600}]
track vdd vdd $t(5) $west $east
track pa pa $t(8) [left M13] [right M15]
track pb pb $t(9) [left M16] [right M14]
track ln ln $t(10) [left R1] [right R3]
track lp1 lp $t(11) [left R1] [right R3]
track a_nn0 a_nn $t(12) [expr {$riser_nn - 400}] [expr {[centre M1] + 600}]
# The falling edge of d would pull nb below ground beside it, so nb shares a
# high track with a_nn, and a vss track separates dn from pa and pb.
track nb nb $t(12) [expr {$axis + 400}] [right M12]
track a_p0 a_p $t(13) [expr {$riser_p - 400}] [expr {[centre M7] + 600}]
track dn dn $t(6) [left M19] [expr {[right S1] + 600}]
track vss7 vss $t(7) $west $east

# The trip nodes, held only by their weak pulls, have tracks of their own
# away from ng and pg, with no other net beside them.
for {set i 0} {$i < 7} {incr i} { set u($i) [expr {$channel2 + 300 + $i * $pitch}] }
set riser [expr {[centre inp] - 900}]
track lp2 lp $u(0) {*}[extent inp inn]
track ndrive ndrive $u(0) {*}[extent ndp ngp ndn ngn]
track pg_trip pg_trip $u(0) [expr {[centre cpp] - 200}] [expr {[inner spn d] + 1000}]
track a_n a_n $u(1) [left M17] [expr {[centre ngk] + 600}]
track ng_n ng_n $u(1) [expr {[centre pgh] - 1100}] [expr {max([inner dnp d], [inner dnn d]) + 800}]
track ng_trip ng_trip $u(1) [expr {[centre cnp] - 200}] [expr {max([inner snp d], [inner snn d]) + 800}]
track a_p1 a_p $u(2) [expr {min($riser_p, [left M17]) - 400}] [expr {[centre M23] + 600}]
track pdrive pdrive $u(2) {*}[extent pdp pgp pdn pgn]
track ng_copy ng_copy $u(2) [expr {[centre dnp] - 200}] [expr {max([inner cnp d], [inner cnn d]) + 1000}]
track pg_copy pg_copy $u(2) [expr {[centre dpp] - 200}] [expr {max([inner cpp d], [inner cpn d]) + 1000}]
track pg_n pg_n $u(3) [expr {[centre ngs] - 1100}] [expr {max([inner dpp d], [inner dpn d]) + 800}]
# A vss track between pg_n and ng, tied at the west strap, shields the driven
# sense output from the edges of the output gate that runs beside it.
track shield vss $u(4) $west [expr {[lindex $::track(pg_n) 3] + 800}]
track a_nn1 a_nn $u(5) [expr {min($riser_nn, [left M23]) - 400}] [expr {[right M23] + 200}]
track ng ng $u(5) {*}[extent ngp outp ngn outn]
track pg pg $u(6) {*}[extent pgh outp pgs outn]

# supplies: vss rails below row 1 and above row 4, vhs between rows 2 and 3
track vss0 vss -300 $west $east 1600
track vss4 vss [expr {$row4 + 300}] $west [left outn] 1600
track vhs vhs [expr {($row2 + $row3) / 2}] $west [left outp] 1600
rect metal1 [left S3] -300 [right S2] 170
rect metal1 [left M18] [expr {$row4 - 170}] [expr {[left outn] - 400}] [expr {$row4 + 300}]
rect metal1 [left M13] [expr {$row2 - 170}] [right M14] [expr {$row2 + 300}]
rect metal1 [left M13] [expr {$row2 - 170}] [expr {[left outp] - 400}] [expr {$row3 + 170}]
for {set x [expr {[left S3] + 600}]} {$x < [right S2] - 400} {incr x 4000} { stack $x -65 vss }
for {set x [expr {[left M18] + 600}]} {$x < [left outn] - 400} {incr x 4000} { stack $x [expr {$row4 + 65}] vss }
for {set x [expr {[left M13] + 600}]} {$x < [left outp] - 400} {incr x 3000} {
    if {min(abs($x - $riser), abs($x - $riser_p), abs($x - $riser_nn)) > 1000} { stack $x [expr {($row2 + $row3) / 2}] vhs }
}
rect metal3 $west -1100 [expr {$west + 1600}] [expr {$row4 + 1100}] vss
foreach y [list -300 $t(2) $t(7) $u(4) [expr {$row4 + 300}]] {
    rect via3 [expr {$west + 200}] [expr {$y - 160}] [expr {$west + 1400}] [expr {$y + 160}]
}

# vss: sources of the nmos, gates of the diode resets
foreach name {S2 S3 M5 M6 M11 M12 M19 M20 R1 R3 M18 M24 inn pdn ndn pgk ngn ngh snn spn cnn dnn cpn dpn} { ring $name s }
ring pgs d
gate M13 vss1 [expr {[left M13] + 3600 - [centre M13]}]
gate M14 vss0 [expr {([right R3] + [left S2]) / 2 - [centre M14]}]

# vhs: sources of the pmos
foreach name {M2 M3 M4 M8 M9 M10 M13 M14 M15 M16 R2 R4 M17 M23 inp pdp ndp pgp pgh ngk snp spp cnp dnp cpp dpp} { ring $name s }
ring ngs d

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
gate M1 a_nn0
term M21 s ca 300
term M21 d pa -300
gate M21 ln
term M19 d na -900
gate M19 dn 400
strap na [level M26 middle] {M26 s M26 d} [expr {[inner M26 d] - 300}]
drop [expr {[inner M26 d] - 300}] [level M26 middle] na
gate M26 d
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
gate M7 a_p0
term M22 s cb -300
term M22 d pb 300
gate M22 lp1
term M20 d nb 900
gate M20 d -400
strap nb [level M25 middle] {M25 s M25 d} [expr {[inner M25 s] - 300}]
drop [expr {[inner M25 s] - 300}] [level M25 middle] nb
gate M25 dn
gate M8 pb
term M8 d pb 300
gate M9 pb
gate M10 pb
term M10 d nb 300
gate M11 nb -700
term M11 d nb 300
gate M12 nb
term M12 d lp1 300
term M14 d pb -2500
term M15 d pb 300

# outputs of the mirror and the latch
term M3 d lp1 -1580
term M9 d ln 1580
gate R1 ln -800
term R1 d lp1 300
gate R2 ln
term R2 d lp1 300
gate R3 lp1 800
term R3 d ln -300
gate R4 lp1
term R4 d ln -300

riser $riser lp1 lp2

# gates of the series devices, from the buffer's input inverter
gate M17 a_n
gate M18 a_n
term M17 d a_p1 300
term M18 d a_p1 [expr {[inner M17 d] - [inner M18 d] + 300}]
gate M23 a_p1
gate M24 a_p1
term M23 d a_nn1 300
term M24 d a_nn1 [expr {[inner M23 d] - [inner M24 d] + 300}]
riser $riser_p a_p0 a_p1
riser $riser_nn a_nn0 a_nn1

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
gate ngp ndrive -500
gate ngn ndrive -500
term ngp d ng 300 gate
term ngn d ng -95
gate ngs pg_n -500
gate ngh pg_n -500
term ngh d ng -95

# stack nodes on the outer stripes, each with its holder beside it
strap ng_stack [level ngp ring] {ngp s ngs s ngk d}
strap pg_stack [level pgn ring] {pgk d pgs s pgn s}
gate ngk a_n
gate pgk a_n

# pmos gate: the pull-up, the holder, the nmos stack
gate pgp pdrive -500
gate pgn pdrive -500
term pgp d pg 300 gate
term pgn d pg 300 gate
gate pgh ng_n -500
gate pgs ng_n -500
term pgh d pg -95

# gate sensing, each trip node into an inverter pair
gate snp ng -700
gate snn ng -700
term snp d ng_trip 300
term snn d ng_trip 300
gate cnp ng_trip
gate cnn ng_trip
term cnp d ng_copy 700
term cnn d ng_copy 700
gate dnp ng_copy
gate dnn ng_copy
term dnp d ng_n 300
term dnn d ng_n 300

gate spp pg 700
gate spn pg 700
term spp d pg_trip 300
term spn d pg_trip 700
gate cpp pg_trip
gate cpn pg_trip
term cpp d pg_copy 700
term cpn d pg_copy 700
gate dpp pg_copy
gate dpn pg_copy
term dpp d pg_n 300
term dpn d pg_n 300

# output pair: drains on metal2 and metal3 to a bus at the edge, sources
# on straps of the drains' height to collectors on metal3 and metal4, which
# meet the rest of their supply only at the port, each strap three tenths
# of the fingers' width
rings outp
rings outn
gateover outp pg -1580
gateover outn ng 1580
set bus [expr {[right outp] + 200}]
set outhigh [level outp middle]
set outlow [level outn middle]
drains outp $outhigh [third outp] $bus
# The nmos drain strap is twice as high, grown towards the gates with its top
# edge kept, because its run to the bus is the longest of the four paths.
set nstrap [expr {2 * [third outn]}]
drains outn [expr {$outlow + ([third outn] - $nstrap) / 2}] $nstrap $bus
rect metal3 $bus [expr {$outhigh - [third outp] / 2}] [expr {$bus + 2600}] [expr {$outlow + [third outn] / 2}] out
sources outp vhs [third outp] [expr {[lindex $::track(vhs) 1] - 400}] [left outp] [right outp]
sources outn vss [third outn] [expr {$row4 + 1100}] [left outn] [right outn]

# Rings to their nets, across the ring between them. The bridges run
# between the two gate drops, so that a narrower device still meets them.
bridge [expr {[centre outn] - 450}] [lindex [ringline outp outer] 3] [lindex [ringline outn] 1] vss
bridge [expr {[centre outn] + 450}] [lindex [ringline outp] 3] [lindex [ringline outn outer] 1] vhs

# ports
pin vss metal4 [left outn] [expr {$row4 + 300}]
pin vhs metal4 [left outp] [lindex $::track(vhs) 1]
pin d metal4 [expr {$west + 2500}] $t(4)
pin vdd metal4 [expr {$west + 2500}] $t(5)
pin nbias metal4 [expr {$west + 2500}] $t(0)
pin out metal3 [expr {$bus + 1900}] [expr {($outhigh + $outlow) / 2}]

# The latch node is named in the top cell, so that benches can probe it in an
# extraction that does not match the schematic.
pin lp metal4 [expr {[lindex $::track(lp1) 2] + 500}] [lindex $::track(lp1) 1] 0

# The output gates are named likewise, for the dead time benches.
pin pg metal4 [expr {[lindex $::track(pg) 2] + 500}] [lindex $::track(pg) 1] 0
pin ng metal4 [expr {[lindex $::track(ng) 2] + 500}] [lindex $::track(ng) 1] 0

finish
