.subckt tusk_slice vdd vss vhs ibias clk rst_n dir tok tok_rev pol0 pol1 pol2 pol3 wid0 wid1 wid2 wid3
+ out0 out1 out2 out3 tok_out tok_rev_out
xbias ibias nbias vdd vss tusk_bias
xtoken clk rst_n dir tok tok_rev pol0 pol1 pol2 pol3 wid0 wid1 wid2 wid3 d0 d1 d2 d3 tok_out tok_rev_out vdd vss
+ tusk_token

xchannel0 d0 out0 nbias vdd vhs vss tusk_channel
xchannel1 d1 out1 nbias vdd vhs vss tusk_channel
xchannel2 d2 out2 nbias vdd vhs vss tusk_channel
xchannel3 d3 out3 nbias vdd vhs vss tusk_channel

* estimated wire loads
cwire_nbias nbias vss 60f
cwire_d0 d0 vss 10f
cwire_d1 d1 vss 10f
cwire_d2 d2 vss 10f
cwire_d3 d3 vss 10f
.ends
