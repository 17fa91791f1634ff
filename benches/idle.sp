TUSK idle bench: high-side current of one channel holding each level
.include channel_fixture.sp

vsource dsrc 0 pwl(0 0 100n 0 101n {vdd} 1.6u {vdd} 1.601u 0)

.control
set num_threads=1
save v(d) v(vdd) v(vhs) i(vhs)
tran 0.5n 3u
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata idle.txt v(d) v(vdd) v(vhs) i(vhs)
.endc
.end
