* bias and one channel on its row line, d from a kit buffer fed by dsrc
.include ../cells/tusk_channel.spice
.include ibias_mirror.sp

vdd vdd 0 {vdd}
vhs vhs 0 {vhs}
iref ref 0 10u
xsource ref ibias vdd ibias_mirror
xbias ibias nbias vdd 0 tusk_bias

vdriver vdriver 0 {vdd}
xdriver dsrc 0 0 vdriver vdriver d sky130_fd_sc_hd__buf_2
xchannel d out nbias vdd vhs 0 tusk_channel

* row line
rrow out row 20
crow row 0 100p
