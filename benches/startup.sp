TUSK startup bench: reset held, every latch seeded against its idle level, two supply orders
.include ../cells/tusk_channel.spice
.include ../cells/tusk_slice.spice
.include ibias_mirror.sp

* vdd present while the latches come up, pol 0101
vavdd avdd 0 {vdd}
vavhs avhs 0 {vhs}
iaref aref 0 10u
xasource aref aibias avdd ibias_mirror
valow alow 0 0
xapol0 avdd 0 0 avdd avdd apol0 sky130_fd_sc_hd__buf_2
xapol1 alow 0 0 avdd avdd apol1 sky130_fd_sc_hd__buf_2
xapol2 avdd 0 0 avdd avdd apol2 sky130_fd_sc_hd__buf_2
xapol3 alow 0 0 avdd avdd apol3 sky130_fd_sc_hd__buf_2
xaclk alow 0 0 avdd avdd aclk sky130_fd_sc_hd__buf_2
xarst_n alow 0 0 avdd avdd arst_n sky130_fd_sc_hd__buf_2
xadir alow 0 0 avdd avdd adir sky130_fd_sc_hd__buf_2
xatok alow 0 0 avdd avdd atok sky130_fd_sc_hd__buf_2
xawid alow 0 0 avdd avdd awid sky130_fd_sc_hd__buf_2
xsa avdd 0 avhs aibias aclk arst_n adir atok atok apol0 apol1 apol2 apol3 awid awid awid awid
+ aout0 aout1 aout2 aout3 atok_out atok_rev_out tusk_slice
rarow0 aout0 arow0 20
carow0 arow0 0 100p
rarow1 aout1 arow1 20
carow1 arow1 0 100p
rarow2 aout2 arow2 20
carow2 arow2 0 100p
rarow3 aout3 arow3 20
carow3 arow3 0 100p

* latches seeded against their idle levels
.ic v(xsa.xchannel0.lp)=0 v(xsa.xchannel0.ln)={vhs}
.ic v(xsa.xchannel1.lp)={vhs} v(xsa.xchannel1.ln)=0
.ic v(xsa.xchannel2.lp)=0 v(xsa.xchannel2.ln)={vhs}
.ic v(xsa.xchannel3.lp)={vhs} v(xsa.xchannel3.ln)=0

* vhs first, vdd and ibias held off for 5 us, pol 1010
vbvdd bvdd 0 pwl(0 0 5u 0 6u {vdd})
vbvhs bvhs 0 {vhs}
ibref bref 0 pwl(0 0 5u 0 6u 10u)
xbsource bref bibias bvdd ibias_mirror
vblow blow 0 0
xbpol0 blow 0 0 bvdd bvdd bpol0 sky130_fd_sc_hd__buf_2
xbpol1 bvdd 0 0 bvdd bvdd bpol1 sky130_fd_sc_hd__buf_2
xbpol2 blow 0 0 bvdd bvdd bpol2 sky130_fd_sc_hd__buf_2
xbpol3 bvdd 0 0 bvdd bvdd bpol3 sky130_fd_sc_hd__buf_2
xbclk blow 0 0 bvdd bvdd bclk sky130_fd_sc_hd__buf_2
xbrst_n blow 0 0 bvdd bvdd brst_n sky130_fd_sc_hd__buf_2
xbdir blow 0 0 bvdd bvdd bdir sky130_fd_sc_hd__buf_2
xbtok blow 0 0 bvdd bvdd btok sky130_fd_sc_hd__buf_2
xbwid blow 0 0 bvdd bvdd bwid sky130_fd_sc_hd__buf_2
xsb bvdd 0 bvhs bibias bclk brst_n bdir btok btok bpol0 bpol1 bpol2 bpol3 bwid bwid bwid bwid
+ bout0 bout1 bout2 bout3 btok_out btok_rev_out tusk_slice
rbrow0 bout0 brow0 20
cbrow0 brow0 0 100p
rbrow1 bout1 brow1 20
cbrow1 brow1 0 100p
rbrow2 bout2 brow2 20
cbrow2 brow2 0 100p
rbrow3 bout3 brow3 20
cbrow3 brow3 0 100p

* latches seeded against their idle levels
.ic v(xsb.xchannel0.lp)={vhs} v(xsb.xchannel0.ln)=0
.ic v(xsb.xchannel1.lp)=0 v(xsb.xchannel1.ln)={vhs}
.ic v(xsb.xchannel2.lp)={vhs} v(xsb.xchannel2.ln)=0
.ic v(xsb.xchannel3.lp)=0 v(xsb.xchannel3.ln)={vhs}

.control
set num_threads=1
save v(avhs) v(arow0) v(arow1) v(arow2) v(arow3) v(bvhs) v(brow0) v(brow1) v(brow2) v(brow3)
tran 1n 8u
set wr_singlescale
set wr_vecnames
* ten digits, since a step at a breakpoint can be shorter than 0.1 ps
option numdgt=10
wrdata startup.txt v(avhs) v(arow0) v(arow1) v(arow2) v(arow3) v(bvhs) v(brow0) v(brow1) v(brow2) v(brow3)
.endc
.end
