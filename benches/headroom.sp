TUSK headroom bench: tail current of the steering pair with its branch held conducting
.include ibias_mirror.sp
vdd vdd 0 {vdd}
vhs vhs 0 {vhs}
iref ref 0 10u
xsource ref ibias vdd ibias_mirror
xbias ibias nbias vdd 0 tusk_bias
vdriver vdriver 0 {vdd}

* d high, latch and buffer input held disagreeing (lp low, ln high, a_n high)
xdrive_high vdriver 0 0 vdriver vdriver d_high sky130_fd_sc_hd__buf_2
xsteer_high d_high dn_high ca_high cb_high nbias vdd tail_high tusk_steer
vtail_high tail_high 0 0
xmirror_high ca_high cb_high d_high dn_high an_high lp_high ln_high vhs 0 tusk_mirror
vlp_high lp_high 0 0
vln_high ln_high 0 {vhs}
van_high an_high 0 {vhs}

* d low, latch and buffer input held disagreeing (lp high, ln low, a_n low)
vlow low 0 0
xdrive_low low 0 0 vdriver vdriver d_low sky130_fd_sc_hd__buf_2
xsteer_low d_low dn_low ca_low cb_low nbias vdd tail_low tusk_steer
vtail_low tail_low 0 0
xmirror_low ca_low cb_low d_low dn_low an_low lp_low ln_low vhs 0 tusk_mirror
vlp_low lp_low 0 {vhs}
vln_low ln_low 0 0
van_low an_low 0 0

.control
set num_threads=1
op
let tail_high_ua = i(vtail_high) * 1e6
let tail_low_ua = i(vtail_low) * 1e6
echo "tail_high_ua = $&tail_high_ua"
echo "tail_low_ua = $&tail_low_ua"
echo "nbias_v = $&v(nbias)"
.endc
.end
