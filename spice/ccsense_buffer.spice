.subckt ccsense_buffer VDD VSS IN OUT PB ENB

* current source, ten units on PB
* lvt lifts PB far enough that the NMOS copy feeding the PB diode stays saturated at ss_cold,
* and l=2 holds the output conductance that the lvt device would otherwise add
xsource0 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource1 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource2 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource3 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource5 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource6 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource7 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource8 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource9 LEVEL PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower, five fingers
* W = 50 keeps gm/(1.1 pF) near 100 MHz at ss_hot with the least gate charge that Rz must supply
* L = 0.7 limits the drain-induced drift left over from the cascode at ff_hot
xfollower0 BOOTSTRAP IN LEVEL LEVEL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollower1 BOOTSTRAP IN LEVEL LEVEL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollower2 BOOTSTRAP IN LEVEL LEVEL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollower3 BOOTSTRAP IN LEVEL LEVEL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollower4 BOOTSTRAP IN LEVEL LEVEL sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drain bootstrap, five fingers
* the cascode gate is also on IN, so the follower drain moves with IN and its Vsd stays constant
* twice the follower width at minimum length keeps its Vsg about 0.25 V below the follower's,
* which holds the follower in saturation
xcascode0 RETURN IN BOOTSTRAP BOOTSTRAP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcascode1 RETURN IN BOOTSTRAP BOOTSTRAP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcascode2 RETURN IN BOOTSTRAP BOOTSTRAP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcascode3 RETURN IN BOOTSTRAP BOOTSTRAP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcascode4 RETURN IN BOOTSTRAP BOOTSTRAP sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output damping
* about 300 ohm in series damps the inductive follower output against the 1 pF load
* without it the response from the Rz source peaks by 0.7 dB at ss_cold
xdamping LEVEL OUT VSS sky130_fd_pr__res_high_po w=2.85 l=1.4

* power-down clamp
* minimum size is enough because only leakage remains once PB is at VDD
xclamp OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference detector
* DETECT sits near VDD while PB carries current. With IREF open the sink pulls it low, which
* opens the follower's return and lifts OUT to VDD, a reading above the range that ends the
* on-time of the switch
xsense DETECT PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink0 DETECT VDD SINK1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1 SINK1 VDD SINK2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2 SINK2 VDD SINK3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3 SINK3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lift delay
* The lift waits 40 to 85 ns after EN, by when the detector has seen PB. Lifting at once took
* OUT to VDD at every enable, and its release pulled Z to -0.7 V through the follower.
xrampreset RAMP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrampcharge RAMP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak and short, so its gate couples little onto ramp
xrampcap VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=6 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 400 fF
xholdp HOLD RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn HOLD RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* return gate
* GATE is held high in power-down and during the lift's delay, falls within about 10 ns when the detector
* trips, and rises over about 30 ns when it releases. A fast release pulled LEVEL down by 1.5 V
* within a few ns, and Z to -1 V through the follower, whenever IREF arrived after the delay.
xdetinvp DETB DETECT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ l=1 limits the current while detect sits mid-rail
xdetinvn DETB DETECT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgateslow GATE DETB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the release with the cap
xgatehold GATE RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgaten1 GATE DETB GATE_STACK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ slow enough that a detector still rising as the delay ends does not trip it
xgaten2 GATE_STACK RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatecap VSS GATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 130 fF

* return and lift
* the return is wide because the cascode has little Vsd at ff_hot, and 20 mV here cost 0.5% of gain
* L = 0.18 um because at 0.15 um, with its gate at VDD, the kit's flicker noise model gives NaN
* at ff_cold in .noise
xreturn RETURN GATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the lift takes OUT past full scale within about 40 ns. A weaker one left OUT crossing the
* valid range for up to 400 ns, read as a low current.
xlift0 LIFT HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlift1 OUT DETECT LIFT VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* n-well junctions
xwellfollower VSS LEVEL sky130_fd_pr__model__parasitic__diode_pd2nw area=108 perim=42
xwellcascode VSS BOOTSTRAP sky130_fd_pr__model__parasitic__diode_pd2nw area=154 perim=58
xwellsource VSS VDD sky130_fd_pr__model__parasitic__diode_pd2nw area=200 perim=62

* wire-load estimates
cwirein IN VSS 4f
cwireout OUT VSS 6f
cwirebias PB VSS 4f

.ends ccsense_buffer
