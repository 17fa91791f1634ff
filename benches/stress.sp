TUSK stress bench: terminal voltages of every device of one channel and the bias over the edge stimulus
.include channel_fixture.sp

vsource dsrc 0 pwl(0 0 50n 0 51n {vdd} 350n {vdd} 351n 0)

.control
set num_threads=1
set filetype=ascii

* every node, read against the simulated netlist by measure.py
* A peak on a fast node lasts tens of ps, so each edge is kept in a 90 ns
* window stepped at 10 ps at most. A 50 ps step missed up to 15 mV of a peak.
tran 0.01n 130n 40n 0.01n
write stress_rise.raw
tran 0.01n 430n 340n 0.01n
write stress_fall.raw
.endc
.end
