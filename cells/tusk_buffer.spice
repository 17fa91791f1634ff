.subckt tusk_buffer a a_n out pg ng vhs vss

* input stage
XMinp a_n a vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on the weak latch
XMinn a_n a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the weak latch

* separate drivers for the two final predrivers
XMpdp pdrive a_n vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of four into the nand
XMpdn pdrive a_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of four into the nand
XMndp ndrive a_n vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of four into the nor
XMndn ndrive a_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of four into the nor

* pmos gate, low only while ng is low
* The sensed input sits on the rail side of each series pair. Next to the
* output its channel swings with the output gate and kicks the weakly held
* sense node past the rails (6.5 V at 5.5 V). On the rail side it turns off
* into the floating stack node instead. A holder on a_n, which switches before
* either driver, keeps that node within about 0.2 V of its rail at 5.5 V.
XMpgp pg pdrive vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ turns the output pmos off fast
XMpgh pg ng_n vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pg high, small against the stack it meets on each edge
XMpgn pg pdrive pg_stack vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ series pair matches the pull-up
XMpgk pg_stack a_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off before pdrive rises
XMpgs pg_stack ng_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58 $ late input, outer strips on the stack node

* nmos gate, high only while pg is high
XMngp ng ndrive ng_stack vhs sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ series pair turns the nmos on
XMngs ng_stack pg_n vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=3.48 pd=49.16 ps=24.58 $ late input, outer strips on the stack node
XMngn ng ndrive vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns the output nmos off fast
XMngk ng_stack a_n vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ off before ndrive falls, larger holds no better
XMngh ng pg_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds ng low, small against the stack it meets on each edge

* gate sensing
* Each sense device is a slice of its output device against a weak pull, so it
* trips only once the output device is down to about a milliamp. The trip node
* drives only a small inverter, and a second inverter drives the late inputs
* and the holders, so that no large gate hangs on a weakly held node. The
* pulls set most of the delay at 3.0 V and the inverters most of the dead time
* at ff_cold and 5.5 V, where it is shortest.
XMsnp ng_trip ng vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull, sets the trip against XMsnn
XMsnn ng_trip ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1/8 of the output nmos
XMcnp ng_copy ng_trip vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ low threshold, the trip node rises only partway
XMcnn ng_copy ng_trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, small load on the trip node
XMdnp ng_n ng_copy vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns XMpgs on, sets the rising dead time
XMdnn ng_n ng_copy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns XMpgs off
XMspp pg_trip pg vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 1/8 of the output pmos
XMspn pg_trip pg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull, sets the trip against XMspp
XMcpp pg_copy pg_trip vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ high threshold, the trip node falls only partway
XMcpn pg_copy pg_trip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ high threshold, small load on the trip node
XMdpp pg_n pg_copy vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns XMngs off
XMdpn pg_n pg_copy vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns XMngs on, sets the falling dead time

* output pair
XMoutp out pg vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 22 mA at sf, 125 C, 3 V
XMoutn out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ fall delay matches the rise at fs

.ends
