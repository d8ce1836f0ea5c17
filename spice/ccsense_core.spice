.subckt ccsense_core VDD VSS Y X Z NB ENI ENB KICK START

* follower pair (Chapter 5, CMOS Current Conveyor, section 5.1)
* The follower gate node G is the KICK pin itself, so it is named KICK below.
* MN1, MN2 and MN9 share one isolated p-well tied to X. X is 0 V in power-down and
* follows Y when active, so the well never forward biases into Y and no bulk sits off its source.
XMN1A KICK KICK Y X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ 45 um2 per side for 0.75 mV sigma, w/l 20 keeps g low at ss_cold
XMN1B KICK KICK Y X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMN1C KICK KICK Y X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMN1D KICK KICK Y X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMN2A D2 KICK X X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ matched to mn1, common centroid
XMN2B D2 KICK X X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMN2C D2 KICK X X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58
XMN2D D2 KICK X X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58

* pmos mirror bank, unit w=10 l=1.6
XMP3A D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 64 um2 per side for mismatch, w/l 25 sets the d2 pole
XMP3B D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3C D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3D D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4A S4 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to mp3, returns ix into g
XMP4B S4 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4C S4 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4D S4 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP5 S5 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, ix/4 for the y compensation
XMP6A S6 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to mp3, ix to z
XMP6B S6 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6C S6 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6D S6 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP12 Q D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, ix/4 into the replica sink
XMP16 K D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ix/8 sense copy, small to spare d2

* y compensation
XMN9 E KICK C X sky130_fd_pr__nfet_01v8 w=7.5 l=1.5 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ one mn1 unit at ix/4 holds c at vy
XMN7 C E VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of mn8 at the same vds
XMN8A Y E VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks ix from y, w/l 16 in all
XMN8B Y E VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN8C Y E VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN8D Y E VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* With Y below ground MN7 pins C at 0 V, MN9 starves and E would rise to about 1.2 V. MN8 then
* holds Y near 0.1 V after Y returns, so E gets its own weak path to C.
XMN34 E E C VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long, 30 nA at ff_hot and vy 0.05 keeps the y current error near 0.1 uA

* cascodes on vcp, each in its own n-well tied to its source
XMP6CA Z VCP S6 S6 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w/l 64 keeps vcp above ground at ss_cold
XMP6CB Z VCP S6 S6 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP6CC Z VCP S6 S6 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP6CD Z VCP S6 S6 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4CA KICK VCP S4 S4 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as mp6c, holds mp4 drain at d2 while g is low
XMP4CB KICK VCP S4 S4 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4CC KICK VCP S4 S4 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4CD KICK VCP S4 S4 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5C E VCP S5 S5 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one cascode unit at ix/4

* cascode bias replica
* VCP sits one cascode vsg below a copy of D2, so S4, S5 and S6 track D2 from 4 to 60 uA.
* MP12 has no cascode on purpose. A cascode on VCP would hold the replica off at wake-up, since VCP starts at VDD.
XMP10A R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode copy of mp3
XMP10B R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP10C R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP10D R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP11A VCP VCP R1 R1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode copy of mp6c
XMP11B VCP VCP R1 R1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP11C VCP VCP R1 R1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP11D VCP VCP R1 R1 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN13 Q Q VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide so mn14 works down to 0.1 V
* Three sink units against four replica units. The replica then runs at 0.75 ix, which
* cancels the extra current that mp12 and mn14 draw at their large vds (ff_hot, 5 uA).
XMN14A VCP Q VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ sink unit
XMN14B VCP Q VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN14C VCP Q VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* VCP falls from VDD at enable on the replica, whose current is a copy of iX. At 0.05 V on Y
* that is a few uA and VCP would take up to 700 ns, holding MP4 and MP6 off. During the
* one-shot VCP is tied to Q, so the sink diodes and the replica meet within 10 ns near the
* working level, and Q is already charged when the replica takes over.
XMN35 VCP START Q VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=1 slows the tie, so MP6C's gate pulls Z down by less than 20 mV
XMN15 VCP NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ 0.2 to 0.4 uA floor from nb

* start-up kick
* The kick holds the core near 1.5 uA while Y rests at 0 V, so a step to 0.05 V starts from there.
* Long floor devices stay at w=0.5 or wider. The kit's w=0.42 l=20 bin sinks about 0.9 mA at ss_hot,
* and two long devices in series stop the ss operating point from converging.
XMN17 K NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floor, 0.4 to 0.8 uA; the kick has faded before vy reaches 0.05 V at every corner
XMP18 K K VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vt, off leakage far below 10 nA
XMP19 KICK K VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain of two, the vy = 0.01 loop stays flat at every corner

* slew aid
* MN30 sees MN1's vgs and sinks more than the kick current, which MN1 carries in every steady
* state with Y at 0 V or above, so A stays at Y and MN32 is off. Only while G lags Y with MN1 cut
* off, as after Y returns from below ground, does the kick copy lift A and MN32 drive G up. With Y
* held below ground at ss_hot MN30 falls short and the aid already conducts, which lifts G early.
XMP31 A K VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of mp18, a half copy slowed recovery past 200 ns
XMN30 A KICK Y VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, 0.9 to 3.5 times mn1 at the same vgs in 3 um2, so a stays fast
XMN32 VDD A KICK VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA into g while a is up, vgs near -0.5 V when idle

* power-down
* S4, S5 and S6 are held at VDD too. Left floating they sit low in power-down, and their rise at
* enable pumps VCP above VDD through the cascode gates, which holds the core near zero current for
* about a microsecond at ss_cold when Y is low. The cost is about 0.3 uA of cascode leakage into
* the G clamp at ff_hot.
XMN20 KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small clamp, leaks little into g
XMN21 E ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small clamp
XMN22 Q ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small clamp
XMN33 A ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small clamp, a left at y would turn mn32 on into the g clamp
XMP23 D2 ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ regular vt, little leakage into d2
XMP24 VCP ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small pull-up
XMP25 R1 ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small pull-up
XMP26 K ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small pull-up
XMP27 S4 ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small pull-up
XMP28 S5 ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small pull-up
XMP29 S6 ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small pull-up

.ends ccsense_core
