* the whole slice on its four row lines, every input from a kit buffer
.include ../cells/tusk_channel.spice
.include ../cells/tusk_slice.spice
.include ibias_mirror.sp

vdd vdd 0 {vdd}
vhs vhs 0 {vhs}
iref ref 0 10u
xsource ref ibias vdd ibias_mirror

* input drivers on a supply of their own, so vdd carries the slice alone
vdriver vdriver 0 {vdd}

xdrive_clk clk_src 0 0 vdriver vdriver clk sky130_fd_sc_hd__buf_2
xdrive_rst rst_src 0 0 vdriver vdriver rst_n sky130_fd_sc_hd__buf_2
xdrive_dir dir_src 0 0 vdriver vdriver dir sky130_fd_sc_hd__buf_2
xdrive_tok tok_src 0 0 vdriver vdriver tok sky130_fd_sc_hd__buf_2
xdrive_pol0 pol0_src 0 0 vdriver vdriver pol0 sky130_fd_sc_hd__buf_2
xdrive_pol1 pol1_src 0 0 vdriver vdriver pol1 sky130_fd_sc_hd__buf_2
xdrive_pol2 pol2_src 0 0 vdriver vdriver pol2 sky130_fd_sc_hd__buf_2
xdrive_pol3 pol3_src 0 0 vdriver vdriver pol3 sky130_fd_sc_hd__buf_2
xdrive_wid0 wid0_src 0 0 vdriver vdriver wid0 sky130_fd_sc_hd__buf_2
xdrive_wid1 wid1_src 0 0 vdriver vdriver wid1 sky130_fd_sc_hd__buf_2
xdrive_wid2 wid2_src 0 0 vdriver vdriver wid2 sky130_fd_sc_hd__buf_2
xdrive_wid3 wid3_src 0 0 vdriver vdriver wid3 sky130_fd_sc_hd__buf_2

* tok_rev is tied to tok on a single slice
xslice vdd 0 vhs ibias clk rst_n dir tok tok pol0 pol1 pol2 pol3 wid0 wid1 wid2 wid3
+ out0 out1 out2 out3 tok_out tok_rev_out tusk_slice

* row lines
rrow0 out0 row0 20
crow0 row0 0 100p
rrow1 out1 row1 20
crow1 row1 0 100p
rrow2 out2 row2 20
crow2 row2 0 100p
rrow3 out3 row3 20
crow3 row3 0 100p
