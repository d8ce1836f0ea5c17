.subckt ccsense_bias VDD VSS EN IREF NB PB ENI ENB KICK START G0 G1

* enable buffers
XENBP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ edge under 0.5 ns into 50 fF plus the eni stage
XENBN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the pfet width for balanced edges
XENIP ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rises over a few ns, so the power-down pull-ups let go before they turn off
XENIN ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edge under 0.3 ns into 50 fF plus internal gates

* reference diode
XREF1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, 2.5 uA each
XREF2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
XREF3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
XREF4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit

* nb line
XNBPASS IREF ENI NB VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, conducts with nb near 0.9 V at ss_cold
XNBOFF NB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds nb at VSS

* nb charge bucket
* The bucket is charged to VDD in power-down and shared onto NB at enable. Without it the NB load
* (about 0.3 pC) comes from the 10 uA reference alone, which pulls every IREF copy down for 30 ns.
XBKTPRE BUCKET ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge, no dc load
XBKTN BUCKET ENI NB VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt to finish the share near 0.9 V, l=0.5 for leakage
XBKTP BUCKET ENB NB VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast start of the share, l=0.35 for leakage
XBKTCAP VSS BUCKET VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2.8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate cap tracks the nb load gates, sized for ten units

* pb line
XPBC1 PB_COPY IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, four give 10 uA
XPBC2 PB_COPY IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
XPBC3 PB_COPY IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
XPBC4 PB_COPY IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
XPBSW PB ENI PB_COPY VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 10 mV drop
XPBD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pb unit, 10 uA, lvt so pb sits near 0.7 V at ss_cold
* PB boost
* The one-shot sinks 5 uA more from PB, so the detector sees PB 21 to 27 ns after EN, inside
* the lift's delay. A larger boost raises the buffer current and OUT during the pulse, and the
* fall afterwards reaches Z through the follower. The switch sits on the VSS side, so no
* node floats between two off devices while NB rises.
XPBB PB NB PB_BOOST VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two nb units
XPBBSW PB_BOOST START VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop at 5 uA
XPBOFF PB ENI VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds pb at VDD

* one-shot timer
XTSINK TIMER_SINK IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, 2.5 uA sets the ramp
XTSW TIMER ENI TIMER_SINK VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, carries 2.5 uA
XTRESET TIMER ENI VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges in under 2 ns, so a 5 ns low pulse re-arms
XTKEEP TIMER DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the reset always wins
XTCAP VSS TIMER VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=3.1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 fF with the node, 40 ns at 2.5 uA
XDONEP DONE TIMER VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, limits crossbar current on the slow ramp
XDONEN DONE TIMER VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long, limits crossbar current on the slow ramp
XBUSYP BUSY DONE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XBUSYN BUSY DONE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* gain change detector
* A change of the gain code pumps charge from the switched gates onto D2 and VCP. Every edge of G0
* or G1 therefore fires the kick and the tie for about 15 ns, while the pin differs from a delayed
* copy of itself. The 40 ns of the enable one-shot overshoots iZ by up to 200% at 5 uA.
XG0BP G0B G0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ l=0.5 for leakage in power-down, like all the code logic
XG0BN G0B G0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG0SP G0S G0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow inverter, its delay is the pulse
XG0SN G0S G0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG0SC VSS G0S VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 fF
XG0DP G0D G0S VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XG0DN G0D G0S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG0MN1 G0D G0 SAME0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same is high while the pin equals its delayed copy
XG0MP1 G0D G0B SAME0 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XG0MN2 G0S G0B SAME0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG0MP2 G0S G0 SAME0 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XG1BP G1B G1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XG1BN G1B G1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1SP G1S G1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1SN G1S G1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1SC VSS G1S VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG1DP G1D G1S VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XG1DN G1D G1S VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1MN1 G1D G1 SAME1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1MP1 G1D G1B SAME1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XG1MN2 G1S G1B SAME1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1MP2 G1S G1 SAME1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42

XCHANGEP1 CHANGE SAME0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42 $ nand, high while either pin has changed
XCHANGEP2 CHANGE SAME1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XCHANGEN1 CHANGE SAME0 CHANGE_STACK VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42
XCHANGEN2 CHANGE_STACK SAME1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.42 ps=2.42

* pulse gate
XPULSEBP1 PULSEB ENI VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XPULSEBP2 PULSEB BUSY PULSEB_CHANGE VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XPULSEBN1 PULSEB ENI PULSEB_STACK VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled for the series pair
XPULSEBN2 PULSEB_STACK BUSY VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ doubled for the series pair
XPULSEBN3 PULSEB_STACK CHANGE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a gain change fires it too
XPULSEBP3 PULSEB_CHANGE CHANGE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series pair
XPULSEP START PULSEB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down, l=0.35 for leakage
XPULSEN START PULSEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* kick source
* The copy runs for as long as EN is high and only the output stack switches. Switching the copy
* itself disturbed IREF by about 9% of the unit current at the end of every pulse.
XKC1 KICK_COPY IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit, four give 10 uA
XKC2 KICK_COPY IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
XKC3 KICK_COPY IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
XKC4 KICK_COPY IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb unit
XKCSW KICK_GATE ENI KICK_COPY VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small drop at 10 uA
XKGD KICK_GATE KICK_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short l keeps the gate node fast
XKGOFF KICK_GATE ENI VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only holds the gate at VDD
XKO1 KICK_DRAIN KICK_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:4 mirror, 32 uA or more at every corner
XKO2 KICK_DRAIN KICK_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XKO3 KICK_DRAIN KICK_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XKO4 KICK_DRAIN KICK_GATE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XKSW1 KICK_STACK PULSEB KICK_DRAIN VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stacked off pair, leakage well under 10 nA at ff_hot
XKSW2 KICK PULSEB KICK_STACK VDD sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for headroom with kick at 1.3 V

* wire-load estimates
CWNB NB VSS 10f
CWPB PB VSS 10f
CWENI ENI VSS 10f
CWENB ENB VSS 10f
CWKICK KICK VSS 6f

.ends ccsense_bias
