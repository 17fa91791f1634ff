TUSK width bench: a 200 ns pulse on d, row-line width at 50% crossings
.include channel_fixture.sp

vsource dsrc 0 pwl(0 0 50n 0 51n {vdd} 250n {vdd} 251n 0)

.control
set num_threads=1
save v(d) v(row) v(vdd) v(vhs)
tran 0.05n 600n
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata width.txt v(d) v(row) v(vdd) v(vhs)
.endc
.end
