source [file join [file dirname [info script]] draw.tcl]
begin tusk_bias

# devices, nmos gates up and pmos gates down
device XM1 nfet_01v8 10 4 1 up
device XM2 nfet_01v8 10 1 1 up
device XM3 nfet_01v8 0.42 1 1 up
device XM4 nfet_01v8 2.5 4 1 up
device XM5 pfet_01v8 1 2 1 down
device XM6 pfet_01v8 1 2 1 down
device XM7 nfet_01v8 0.42 6 1 up

units microns
load tusk_bias
box 0 0 0 0

# placement
place XM7 0 0
place XM4 [after XM7 0] 0
place XM1 [after XM4 0] 0
place XM2 [after XM1 0] 0
place XM3 [after XM2 0] 0
set right [right XM3]

set channel [expr {[edge XM1 top] + 600}]
lassign [at XM5 row] - low - high
set top [expr {$channel + 4800 + $high - $low}]
place XM5 [left XM4] $top
place XM6 [right XM5] $top
lassign [rail XM5] vdd1 vdd2

# tracks
track vss vss 0 0 $right 1200
track nbias nbias [expr {$channel + 700}] 0 $right 600
track ibias ibias [expr {$channel + 1600}] 0 $right 600
track ncas ncas [expr {$channel + 2500}] 0 $right 600
track load load [expr {$channel + 3400}] 0 $right 600
track vdd vdd [expr {($vdd1 + $vdd2) / 2}] 0 $right 1200

# vss: rings and sources
lassign [rail XM1] r1 r2
rect metal1 0 [expr {$r1 - 300}] $right $r2
foreach x [list 1000 [expr {$right / 2}] [expr {$right - 1000}]] { stack $x [expr {($r1 - 300 + $r2) / 2}] vss }
foreach name {XM1 XM4 XM7} { ring $name s }

# vdd: ring, sources, the gate of XM3
rect metal1 [left XM5] $vdd1 [right XM6] [expr {$vdd2 + 300}]
foreach x [list [expr {[left XM5] + 1000}] [expr {[right XM6] - 1000}]] { stack $x [expr {($vdd1 + $vdd2 + 300) / 2}] vdd }
foreach name {XM5 XM6} { ring $name s }
gate XM3 vdd

# drain: reference to its cascode
strap drain [level XM1 middle] {XM1 d XM2 s}

# nbias: reference and cascode-bias gates, the feed device
gate XM1 nbias
gate XM4 nbias
term XM3 d nbias 500

# ibias
term XM2 d ibias 0 gate
term XM3 s ibias -500

# ncas: cascode gate, diode
gate XM2 ncas
gate XM7 ncas
term XM7 d ncas 600
term XM6 d ncas

# load: diode and mirror gates
gate XM5 load
gate XM6 load
term XM5 d load
term XM4 d load 0 gate

# ports
pin vss metal4 500 0
pin vdd metal4 500 [lindex $::track(vdd) 1]
pin nbias metal4 500 [lindex $::track(nbias) 1]
pin ibias metal4 500 [lindex $::track(ibias) 1]

finish
