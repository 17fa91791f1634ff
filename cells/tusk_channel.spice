.subckt tusk_channel d out nbias vdd vhs vss
xsteer d dn ca cb nbias vdd vss tusk_steer
xmirror ca cb d dn a_n lp ln vhs vss tusk_mirror
xregen lp ln vhs vss tusk_regen
xbuffer lp a_n out pg ng vhs vss tusk_buffer

.ends
