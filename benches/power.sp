TUSK power bench: one token recirculating at 1 MHz with every wid high, pol 0000
.include slice_fixture.sp

* the token is put in once after reset, then tok_out brings it round again
vstart start_src 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
xdrive_start start_src 0 0 vdriver vdriver start sky130_fd_sc_hd__buf_2
xring tok_out start 0 0 vdriver vdriver tok_src sky130_fd_sc_hd__or2_1

vclk clk_src 0 pulse({vdd} 0 500n 1n 1n 499n 1u)
vrst rst_src 0 pwl(0 0 200n 0 201n {vdd})
vdir dir_src 0 0
vpol0 pol0_src 0 0
vpol1 pol1_src 0 0
vpol2 pol2_src 0 0
vpol3 pol3_src 0 0
vwid0 wid0_src 0 {vdd}
vwid1 wid1_src 0 {vdd}
vwid2 wid2_src 0 {vdd}
vwid3 wid3_src 0 {vdd}

.control
set num_threads=1
save v(vdd) v(vhs) i(vdd) i(vhs) v(out0) v(out1) v(out2) v(out3) v(row0) v(row1) v(row2) v(row3)
tran 0.5n 6.2u
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata power.txt v(vdd) v(vhs) i(vdd) i(vhs) v(out0) v(out1) v(out2) v(out3) v(row0) v(row1) v(row2) v(row3)
.endc
.end
