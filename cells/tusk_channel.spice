.subckt tusk_channel d out nbias vdd vhs vss
xsteer d ca cb nbias vdd vss tusk_steer
xmirror ca cb lp ln vhs vss tusk_mirror
xregen lp ln vhs vss tusk_regen
xbuffer lp out vhs vss tusk_buffer

.ends
