TUSK edge bench: one pulse on d, edges and delays at the row line, charge from vhs during the fall, latch node against the buffer's threshold, dead time and peak current of the output pair
.include channel_fixture.sp

vsource dsrc 0 pwl(0 0 50n 0 51n {vdd} 350n {vdd} 351n 0)

* spare of the buffer's input inverter, for its threshold
* Its input is ramped up and back down after the fall charge window, in the
* same transient. A DC sweep needs gmin stepping at every point under mismatch.
vspare spare_in 0 pwl(0 0 700n 0 900n {vhs} 1100n 0)
XMspare_p spare_a_n spare_in vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMspare_n spare_a_n spare_in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* spares of the output pair, for the gate levels at 1 mA
* Each drain sits at the far rail on a source of its own, which reads the
* spare's current. The gates are ramped after the fall-charge window, as the
* spare inverter is, so the PMOS spare's current from vhs falls outside it.
vspare_pg spare_pg 0 pwl(0 {vhs} 700n {vhs} 1100n 0)
vspare_ng spare_ng 0 pwl(0 0 700n 0 1100n {vhs})
vspare_pdrain spare_pdrain 0 0
vspare_ndrain spare_ndrain 0 {vhs}
XMspare_outp spare_pdrain spare_pg vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
XMspare_outn spare_ndrain spare_ng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

.control
set num_threads=1
save v(d) v(xchannel.lp) v(out) v(row) v(vdd) v(vhs) i(vhs) v(spare_in) v(spare_a_n) v(xchannel.pg) v(xchannel.ng) v(spare_pg) v(spare_ng) i(vspare_pdrain) i(vspare_ndrain)
* A 0.025 ns largest step moves no figure by more than 1% against half of it
* (make edge-step); at 0.05 ns the rising dead time moved by 1.2%.
tran 0.025n 1100n 0 0.025n
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata edge.txt v(d) v(xchannel.lp) v(out) v(row) v(vdd) v(vhs) i(vhs) v(spare_in) v(spare_a_n) v(xchannel.pg) v(xchannel.ng) v(spare_pg) v(spare_ng) i(vspare_pdrain) i(vspare_ndrain)
.endc
.end
