.subckt tusk_channel d out nbias vdd vhs vss
xsteer d ca cb nbias vdd vss tusk_steer
xmirror ca cb lp ln vhs vss tusk_mirror
xregen lp ln vhs vss tusk_regen
xbuffer lp out vhs vss tusk_buffer

* estimated wire loads
cwire_ca ca vss 5f
cwire_cb cb vss 5f
cwire_lp lp vss 5f
cwire_ln ln vss 5f
cwire_out out vss 200f
.ends
