TUSK neighbour bench: a channel's delay with its neighbour switching 10 ns earlier, and nbias settling
.include ../cells/tusk_channel.spice
.include ibias_mirror.sp

vdd vdd 0 {vdd}
vhs vhs 0 {vhs}
vdriver vdriver 0 {vdd}
vlow low 0 0

* pair: the neighbour switches 10 ns ahead of the victim
iref_pair ref_pair 0 10u
xsource_pair ref_pair ibias_pair vdd ibias_mirror
xbias_pair ibias_pair nbias_pair vdd 0 tusk_bias
cwire_pair nbias_pair 0 60f
vneighbour neighbour_src 0 pwl(0 0 200n 0 201n {vdd} 700n {vdd} 701n 0)
vvictim victim_src 0 pwl(0 0 210n 0 211n {vdd} 710n {vdd} 711n 0)
xdrive_neighbour neighbour_src 0 0 vdriver vdriver d_neighbour sky130_fd_sc_hd__buf_2
xdrive_victim victim_src 0 0 vdriver vdriver d_victim sky130_fd_sc_hd__buf_2
xneighbour d_neighbour out_neighbour nbias_pair vdd vhs 0 tusk_channel
xvictim d_victim out_victim nbias_pair vdd vhs 0 tusk_channel
rneighbour out_neighbour row_neighbour 20
cneighbour row_neighbour 0 100p
rvictim out_victim row_victim 20
cvictim row_victim 0 100p

* alone: the same victim beside a neighbour that holds
iref_alone ref_alone 0 10u
xsource_alone ref_alone ibias_alone vdd ibias_mirror
xbias_alone ibias_alone nbias_alone vdd 0 tusk_bias
cwire_alone nbias_alone 0 60f
xdrive_held low 0 0 vdriver vdriver d_held sky130_fd_sc_hd__buf_2
xdrive_alone victim_src 0 0 vdriver vdriver d_alone sky130_fd_sc_hd__buf_2
xheld d_held out_held nbias_alone vdd vhs 0 tusk_channel
xalone d_alone out_alone nbias_alone vdd vhs 0 tusk_channel
rheld out_held row_held 20
cheld row_held 0 100p
ralone out_alone row_alone 20
calone row_alone 0 100p

.control
set num_threads=1
save v(vdd) v(vhs) v(d_neighbour) v(d_victim) v(row_victim) v(nbias_pair) v(d_alone) v(row_alone) v(nbias_alone)
tran 0.05n 1200n
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata neighbour.txt v(vdd) v(vhs) v(d_neighbour) v(d_victim) v(row_victim) v(nbias_pair) v(d_alone) v(row_alone) v(nbias_alone)
.endc
.end
