TUSK stress bench: terminal voltages of every device of one channel and the bias over the edge stimulus
.include channel_fixture.sp

vsource dsrc 0 pwl(0 0 50n 0 51n {vdd} 350n {vdd} 351n 0)

.control
set num_threads=1
tran 0.05n 700n

* every node, read against the simulated netlist by measure.py
set filetype=ascii
write stress.raw
.endc
.end
