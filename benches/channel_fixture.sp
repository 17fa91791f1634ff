* bias and one channel on its row line, d from a kit buffer fed by dsrc
.include ../cells/tusk_channel.spice

vdd vdd 0 {vdd}
vhs vhs 0 {vhs}
ibias vdd ibias 10u
xbias ibias nbias vdd 0 tusk_bias

vdriver vdriver 0 {vdd}
xdriver dsrc 0 0 vdriver vdriver d sky130_fd_sc_hd__buf_2
xchannel d out nbias vdd vhs 0 tusk_channel

* row line
rrow out row 20
crow row 0 100p
