TUSK pulse bench: short pulses on d and the peak that each leaves on the row line
.include channel_fixture.sp

* 3, 8, 12, 15, 30 and 50 ns, 300 ns apart
vsource dsrc 0 pwl(0 0 100n 0 101n {vdd} 103n {vdd} 104n 0
+ 400n 0 401n {vdd} 408n {vdd} 409n 0
+ 700n 0 701n {vdd} 712n {vdd} 713n 0
+ 1000n 0 1001n {vdd} 1015n {vdd} 1016n 0
+ 1300n 0 1301n {vdd} 1330n {vdd} 1331n 0
+ 1600n 0 1601n {vdd} 1650n {vdd} 1651n 0)

.control
set num_threads=1
save v(d) v(row) v(vdd) v(vhs)
tran 0.05n 1900n
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata pulse.txt v(d) v(row) v(vdd) v(vhs)
.endc
.end
