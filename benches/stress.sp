TUSK stress bench: terminal voltages of every device of one channel and the bias, on the edges of d and settled
.include channel_fixture.sp

* d starts at high x vdd, steps at edge and steps back 30 us later
.param high = 0
.param edge = 10n
vsource dsrc 0 pwl(0 {high*vdd} {edge} {high*vdd} {edge+1n} {(1-high)*vdd} {edge+30u} {(1-high)*vdd} {edge+30.001u} {high*vdd})

.control
set num_threads=1
set filetype=binary

* edge windows
* Each edge starts from the operating point of the level before it, the state that the channel
* settles to, and is stepped at 10 ps at most. A 50 ps step missed up to 15 mV of a peak.
tran 0.01n 90n 0 0.01n
write stress_rise.raw

alterparam high = 1
reset
tran 0.01n 90n 0 0.01n
write stress_fall.raw

* settled run
* At ff, 125 C and vdd 1.98 V the armed steering drain creeps up to its DC level for about
* 20 us after an edge, so each level of d is held for 30 us. reltol 1e-5 solves a node at a rail
* to about 20 uV (2 mV at the default), since the settled rows' limits equal the rails.
alterparam high = 0
alterparam edge = 1u
reset
option reltol=1e-5
tran 1n 61u 0 10n
write stress_settled.raw
.endc
.end
