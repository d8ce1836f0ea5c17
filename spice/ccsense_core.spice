.subckt ccsense_core VDD VSS Y X Z NB ENI ENB KICK START G0 G1 T0 T1 T2 T3 T4 T5 T6 T7 T8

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
XMP3A D2 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 64 um2 per side for mismatch, w/l 25 sets the d2 pole
XMP3B D2 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3C D2 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP3D D2 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4A S4 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to mp3, returns ix into g
XMP4B S4 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4C S4 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4D S4 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP5 S5 D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, ix/4 for the y compensation
XMP6A S6 D2 VDD NWZ sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to mp3, ix to z
XMP6B S6 D2 VDD NWZ sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6C S6H D2 VDD NWZ sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ c and d steer to the dump at kg 0.5
XMP6D S6H D2 VDD NWZ sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP12 Q D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one unit, ix/4 into the replica sink
XMP16 K D2 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=5 l=1.6 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ix/8 sense copy, small to spare d2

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
XMP6CC Z CZH S6H S6H sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP6CD Z CZH S6H S6H sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP6CE DUMP CDH S6H S6H sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ dump cascode, holds s6h at its level
XMP6CF DUMP CDH S6H S6H sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4CA KICK VCP S4 S4 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as mp6c, holds mp4 drain at d2 while g is low
XMP4CB KICK VCP S4 S4 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4CC KICK VCP S4 S4 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4CD KICK VCP S4 S4 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5C E VCP S5 S5 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one cascode unit at ix/4

* half group steering
* At kg 0.5 the current of MP6C and MP6D goes to VSS through the dump cascodes instead of Z, so
* their gates stay on D2 and the default code puts no switch on D2.
XCZHN VCP GON1 CZH VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ cascode gate switch, lvt for vcp near ground at ss_cold
XCZHP VCP GOFF1 CZH VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCZHU CZH GON1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds the cascode off
XCDHN VCP GOFF1 CDH VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCDHP VCP GON1 CDH VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCDHU CDH GOFF1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDUMP DUMP ENI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens in power-down, when s6h sits at vdd
XHOLDH S6H ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as mp29 in power-down

* gain groups
* Groups 2 and 3 add two units each for kg 1.5 and 2. An off group has its unit gate and its
* cascode gate at VDD and its source tied to R1, the replica's copy of the working level, so
* neither floats nor pumps VCP when the group turns on. Each gate switch is split in two halves
* with the middle tied to R1 when off, so no bias sits across the half on D2: a single lvt switch
* from a gate at VDD leaks up to 2 uA into D2 at ff_hot.
XMP62A S62 GZ2 VDD NWZ sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mp6 unit
XMP62B S62 GZ2 VDD NWZ sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6C2A Z CZ2 S62 S62 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mp6c unit
XMP6C2B Z CZ2 S62 S62 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGA2N D2 GON2 M2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pair passes d2 from 0.78 to 1.6 V, w for a gate pole far above the d2 pole
XGA2P D2 GOFF2 M2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGB2N M2 GON2 GZ2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGB2P M2 GOFF2 GZ2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ l=0.5, leaks from an off gate into r1 rather than d2
XGT2 M2 GON2 R1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ middle to r1 when off
XGU2 GZ2 GON2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds an off unit at vdd
XCASC2N VCP GON2 CZ2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ lvt, vcp reaches 0.06 V at ss_cold
XCASC2P VCP GOFF2 CZ2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCASC2U CZ2 GON2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds an off cascode at vdd
XTIE2 S62 GON2 TIE2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ lvt, r1 sits as low as 0.85 V at ss_cold
XTIE2E TIE2 ENB R1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ open in power-down, so an off group floats between two off devices
XHOLD2 S62 ENI HOLD2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ as mp29 in power-down
XHOLD2G HOLD2 GOFF2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ only an on group is held

XMP63A S63 GZ3 VDD NWZ sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP63B S63 GZ3 VDD NWZ sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP6C3A Z CZ3 S63 S63 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP6C3B Z CZ3 S63 S63 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XGA3N D2 GON3 M3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGA3P D2 GOFF3 M3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGB3N M3 GON3 GZ3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGB3P M3 GOFF3 GZ3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGT3 M3 GON3 R1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XGU3 GZ3 GON3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCASC3N VCP GON3 CZ3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCASC3P VCP GOFF3 CZ3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCASC3U CZ3 GON3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTIE3 S63 GON3 TIE3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTIE3E TIE3 ENB R1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XHOLD3 S63 ENI HOLD3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XHOLD3G HOLD3 GOFF3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* gain decoder
* kg = (code + 1)/2: group 1 is on from code 1, group 2 from code 2, group 3 at code 3
XDEC1P1 GOFF1 G0 DEC1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of g0 and g1, l=0.5 for leakage in power-down like all the code logic
XDEC1P2 DEC1 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDEC1N1 GOFF1 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDEC1N2 GOFF1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDEC2P GOFF2 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ inverter of g1
XDEC2N GOFF2 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDEC3P1 GOFF3 G0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ nand of g0 and g1
XDEC3P2 GOFF3 G1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XDEC3N1 GOFF3 G0 DEC3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XDEC3N2 DEC3 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XON1P GON1 GOFF1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ minimum logic
XON1N GON1 GOFF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XON2P GON2 GOFF2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XON2N GON2 GOFF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XON3P GON3 GOFF3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XON3N GON3 GOFF3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim
* The Z units sit in an n-well of their own, NWZ, and the rest of the bank in NWD. A current
* steered between two equal resistors from VDD sets both wells a few tens of millivolts below
* VDD, NWZ - NWD = R IT (2f - 1) for the share f of the code, so the Z units' threshold moves
* against the diode side's as their mismatch does, at every gain code and current alike.
XRTZ VDD NWZ VSS sky130_fd_pr__res_high_po w=0.69 l=20.5 $ about 9.6 kohm, equal to rtd
XRTD VDD NWD VSS sky130_fd_pr__res_high_po w=0.69 l=20.5
XTAIL CS NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ it = 3.25 uA, a range near +-13% at 5 uA
* Splitters share gate and source, so each carries its width's share of IT in any region.
* Widths follow the Fibonacci series (radix 1.62), so mismatch folds the code but leaves no gap.
XSPLIT0 DK0 ENI CS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ one weight unit; l=3 against the narrow-width gain of a 0.42 um device, which made it 1.45 units
XSPLIT1 DK1 ENI CS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSPLIT2 DK2 ENI CS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=2 ad=0.365 as=0.365 pd=3.1 ps=3.1
XSPLIT3 DK3 ENI CS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
XSPLIT4 DK4 ENI CS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=2 ad=0.974 as=0.974 pd=7.3 ps=7.3
XSPLIT5 DK5 ENI CS VSS sky130_fd_pr__nfet_01v8 w=5.46 l=2 ad=1.583 as=1.583 pd=11.5 ps=11.5
XSPLIT6A DK6 ENI CS VSS sky130_fd_pr__nfet_01v8 w=4.41 l=2 ad=1.279 as=1.279 pd=9.4 ps=9.4
XSPLIT6B DK6 ENI CS VSS sky130_fd_pr__nfet_01v8 w=4.41 l=2 ad=1.279 as=1.279 pd=9.4 ps=9.4
XSPLIT7A DK7 ENI CS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=2 ad=2.071 as=2.071 pd=14.86 ps=14.86
XSPLIT7B DK7 ENI CS VSS sky130_fd_pr__nfet_01v8 w=7.14 l=2 ad=2.071 as=2.071 pd=14.86 ps=14.86
XSPLIT8A DK8 ENI CS VSS sky130_fd_pr__nfet_01v8 w=7.7 l=2 ad=2.233 as=2.233 pd=15.98 ps=15.98
XSPLIT8B DK8 ENI CS VSS sky130_fd_pr__nfet_01v8 w=7.7 l=2 ad=2.233 as=2.233 pd=15.98 ps=15.98
XSPLIT8C DK8 ENI CS VSS sky130_fd_pr__nfet_01v8 w=7.7 l=2 ad=2.233 as=2.233 pd=15.98 ps=15.98
* steering to NWZ for a set bit, to NWD for a clear one
XSTZ0 NWZ TB0 DK0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ pmos, the wells sit near vdd
XSTD0 NWD T0 DK0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP0 TB0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ minimum logic
XTBN0 TB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTZ1 NWZ TB1 DK1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTD1 NWD T1 DK1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP1 TB1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XTBN1 TB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTZ2 NWZ TB2 DK2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTD2 NWD T2 DK2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP2 TB2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XTBN2 TB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTZ3 NWZ TB3 DK3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTD3 NWD T3 DK3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP3 TB3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XTBN3 TB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTZ4 NWZ TB4 DK4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTD4 NWD T4 DK4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP4 TB4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XTBN4 TB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTZ5 NWZ TB5 DK5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTD5 NWD T5 DK5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP5 TB5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XTBN5 TB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTZ6 NWZ TB6 DK6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTD6 NWD T6 DK6 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP6 TB6 T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XTBN6 TB6 T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTZ7 NWZ TB7 DK7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTD7 NWD T7 DK7 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP7 TB7 T7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XTBN7 TB7 T7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTZ8 NWZ TB8 DK8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSTD8 NWD T8 DK8 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XTBP8 TB8 T8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XTBN8 TB8 T8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode bias replica
* VCP sits one cascode vsg below a copy of D2, so S4, S5 and S6 track D2 from 4 to 60 uA.
* MP12 has no cascode on purpose. A cascode on VCP would hold the replica off at wake-up, since VCP starts at VDD.
XMP10A R1 R1 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode copy of mp3
XMP10B R1 R1 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP10C R1 R1 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP10D R1 R1 VDD NWD sky130_fd_pr__pfet_01v8_lvt w=10 l=1.6 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
