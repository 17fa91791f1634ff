TUSK shifter bench: steer, mirror and latch of one channel with 20 fF of drawn wiring more on each latch node
.include ibias_mirror.sp
.param cdrawn=20f
vdd vdd 0 {vdd}
vhs vhs 0 {vhs}
iref ref 0 10u
xsource ref ibias vdd ibias_mirror
xbias ibias nbias vdd 0 tusk_bias

vdriver vdriver 0 {vdd}
vsource dsrc 0 pwl(0 0 50n 0 51n {vdd} 350n {vdd} 351n 0)
xdriver dsrc 0 0 vdriver vdriver d sky130_fd_sc_hd__buf_2

* the shifter, loaded by the buffer's input stage as in tusk_channel
xsteer d dn ca cb nbias vdd 0 tusk_steer
xmirror ca cb d dn a_n lp ln vhs 0 tusk_mirror
xregen lp ln vhs 0 tusk_regen
xbuffer lp a_n out pg ng vhs 0 tusk_buffer
rrow out row 20
crow row 0 100p

* wire loads of tusk_channel, and the drawn wiring
cwire_ca ca 0 5f
cwire_cb cb 0 5f
cwire_lp lp 0 5f
cwire_ln ln 0 5f
cwire_out out 0 200f
cdrawn_lp lp 0 {cdrawn}
cdrawn_ln ln 0 {cdrawn}

* spare of the buffer's input inverter, ramped after the pulse for its threshold
vspare spare_in 0 pwl(0 0 700n 0 900n {vhs} 1100n 0)
XMspare_p spare_a_n spare_in vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspare_n spare_a_n spare_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(d) v(lp) v(ln) v(a_n) v(vdd) v(vhs) v(spare_in) v(spare_a_n)
tran 0.02n 1100n 0 0.5n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata shifter.txt v(d) v(lp) v(ln) v(a_n) v(vdd) v(vhs) v(spare_in) v(spare_a_n)
.endc
.end
