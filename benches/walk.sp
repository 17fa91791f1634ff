TUSK walk bench: token forward with pol 0011, one empty slot, then reverse with pol 0101
.include slice_fixture.sp

* 400 ns slots, the token moves on each falling clock edge from 300 ns
vclk clk_src 0 pulse({vdd} 0 300n 1n 1n 199n 400n)
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vdir dir_src 0 pwl(0 0 2100n 0 2101n {vdd})
vtok tok_src 0 pwl(0 0 150n 0 151n {vdd} 450n {vdd} 451n 0 2150n 0 2151n {vdd} 2450n {vdd} 2451n 0)

* pol[3:0] is 0011 forward and 0101 in reverse, changed in the empty slot
vpol0 pol0_src 0 {vdd}
vpol1 pol1_src 0 pwl(0 {vdd} 2000n {vdd} 2001n 0)
vpol2 pol2_src 0 pwl(0 0 2000n 0 2001n {vdd})
vpol3 pol3_src 0 0

* each wid pin pulses in every slot with a width of its own
vwid0 wid0_src 0 pulse(0 {vdd} 350n 1n 1n 100n 400n)
vwid1 wid1_src 0 pulse(0 {vdd} 350n 1n 1n 150n 400n)
vwid2 wid2_src 0 pulse(0 {vdd} 350n 1n 1n 200n 400n)
vwid3 wid3_src 0 pulse(0 {vdd} 350n 1n 1n 250n 400n)

.control
set num_threads=1
save v(vhs) v(row0) v(row1) v(row2) v(row3)
tran 0.5n 4000n
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata walk.txt v(vhs) v(row0) v(row1) v(row2) v(row3)
.endc
.end
