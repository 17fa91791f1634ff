TUSK edge bench: one pulse on d, edges and delays at the row line, charge from vhs during the fall
.include channel_fixture.sp

vsource dsrc 0 pwl(0 0 50n 0 51n {vdd} 350n {vdd} 351n 0)

.control
set num_threads=1
save v(d) v(xchannel.lp) v(row) v(vdd) v(vhs) i(vhs)
tran 0.05n 700n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata edge.txt v(d) v(xchannel.lp) v(row) v(vdd) v(vhs) i(vhs)
.endc
.end
