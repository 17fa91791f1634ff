TUSK pulse sweep: the row line's peak against the width of a pulse on d, kept outside CI
.include channel_fixture.sp

* 2, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50 and 60 ns, 300 ns apart
vsource dsrc 0 pwl(0 0 100n 0 101n {vdd} 102n {vdd} 103n 0
+ 400n 0 401n {vdd} 404n {vdd} 405n 0
+ 700n 0 701n {vdd} 706n {vdd} 707n 0
+ 1000n 0 1001n {vdd} 1008n {vdd} 1009n 0
+ 1300n 0 1301n {vdd} 1310n {vdd} 1311n 0
+ 1600n 0 1601n {vdd} 1612n {vdd} 1613n 0
+ 1900n 0 1901n {vdd} 1915n {vdd} 1916n 0
+ 2200n 0 2201n {vdd} 2220n {vdd} 2221n 0
+ 2500n 0 2501n {vdd} 2525n {vdd} 2526n 0
+ 2800n 0 2801n {vdd} 2830n {vdd} 2831n 0
+ 3100n 0 3101n {vdd} 3140n {vdd} 3141n 0
+ 3400n 0 3401n {vdd} 3450n {vdd} 3451n 0
+ 3700n 0 3701n {vdd} 3760n {vdd} 3761n 0)

.control
set num_threads=1
save v(d) v(row) v(vdd) v(vhs)
tran 0.05n 4000n
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata pulse_sweep.txt v(d) v(row) v(vdd) v(vhs)
.endc
.end
