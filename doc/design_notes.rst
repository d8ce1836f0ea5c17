Design notes
============

Each entry is a failure met while designing a block, with its cause and the
fix now in the netlist. Figures are from the schematic, simulated with
``signoff sim`` on block testbenches at the corner named.

Bias
----

NB settling after enable
   When NB was shared straight from the reference diode, the reference node
   fell by 0.43 V at ss_cold and NB took 54 to 69 ns to settle. Holding the
   copies on a sampled node instead lifted the held node by 0.1 V (PB copy
   40% high). NB now gets a precharged MOS bucket, charged to VDD in
   power-down and shared onto NB at enable.

Bucket too slow at ss_cold
   A plain transmission gate stopped conducting near 0.9 V and left NB about
   1.5% high for 400 ns. An lvt PMOS fixed the speed but leaked 1.5 uA in
   power-down at ff_hot. The gate is now an lvt NMOS of L = 0.5 um with a
   smaller bucket and a wider pass device.

Power-down leakage
   Off pfet_01v8 devices of L = 0.15 um leaked 130 to 190 nA per um at
   ff_hot, 0.87 uA in all. The three devices that are off in power-down now
   have L = 0.35 um, and the block draws 1.4 nA.

Disturbance at the end of the kick
   Switching the kick mirror off pulled the reference, and NB and PB with it,
   down by about 9% for 25 ns. The kick mirror now stays on while EN is high
   (10 uA of active current) and only its output stack switches.

Kick amplitude at ss_cold
   A 1:3 kick mirror gave 23 uA on the plateau and dipped below 20 uA at the
   start. A 1:4 mirror gives at least 31.7 uA.

Kick too short
   The first timer capacitor gave 30 to 38 ns. Its length went from 2.5 to
   3.1 um, giving 40 to 43.6 ns.

Core
----

Kit p-well diode
   The kit's pw2dn diode on the shared p-well of MN1 and MN2 carried a
   series resistance near 1e-12 ohm at the drawn area, and ngspice then lost
   several microamperes of current at X, a 29% transfer error. The schematic
   first carried a fixed 120 fF capacitor from X to VDD in its place. The
   drawn core now supplies the junction, which Magic extracts as 39.6 fF of
   capacitance (308 um2 of p-well) with no diode. Its leakage is estimated
   by the ``junction`` testbench of the core configuration, which holds the
   drawn core in power-down with Y at 0.5 V and adds the kit's pw2dn and
   ps2dn diodes at the drawn areas. At ff_hot it gives 0.37 nA for the
   p-well and 0.71 nA for the deep n-well, beside 776 nA drawn by the core's
   own devices, against 3 uA of power-down current.

Long floor devices
   nfet_01v8 at W = 0.42 um, L = 20 um falls in a model bin that sinks about
   0.9 mA at ss_hot, and two such devices in series stopped the ss operating
   point from converging. The floors are single W = 0.5 um, L = 16 um
   devices.

Cascode length
   At L = 0.5 um the drain-induced threshold shift of the Z cascode put S6
   97 mV below D2 at ff_hot. The cascodes are now L = 1 um.

Narrow sense copy
   A W = 2 um copy of the PMOS unit fell in another model bin and gave 1.4
   times its nominal ratio. The cascode-bias replica is fed from a full unit
   (MP12).

MP4 without cascode
   MP4 ran at 1.37 V of Vsd against 0.33 V on MP3, which gave +8.6 mV of
   offset at ff_hot. MP4 and MP5 now have cascodes on VCP like MP6. MP4's
   cascode alone raised the Y pin current, which MP5's cascode then removed.

Replica held off at wake-up
   With MP12 cascoded on VCP the replica stayed off at enable, because VCP
   starts at VDD. MP12 has no cascode, and the sink ratio of 3:4 cancels the
   extra current that its large Vds gives. The transfer error at ff_hot went
   from 1.64% to 0.70%.

PMOS unit against bandwidth
   A unit of W = 8 um, L = 2 um gave 28 MHz to Z at tt. W = 16 um, L = 1 um
   gave 77 MHz but a 1.6% transfer error and a mismatch sigma of 3%. The
   unit is W = 10 um, L = 1.6 um.

Kick loop peaking
   A small kick with a gain of four peaked by 2.4 to 3.4 dB at vy = 0.01 V.
   A gain of one gives no peaking.

Macro
-----

Slow recovery from light load at ss_cold
   In the function testbench at ss_cold the core stayed near 0.85 uA with no
   current in Z for the whole 0.05 V plateau that follows enable at 0 V, so
   the plateau missed on offset (41 mV) and transfer. S4, S5 and S6 were left
   floating in power-down and sat low. Their rise at enable pumped VCP to
   about 2.0 V through the cascode gates, which held MP4's and MP6's
   cascodes off, and at low Y only the replica's sub-microampere sink could
   pull VCP back, which took about 1 us. S4, S5 and S6 are now held at VDD in
   power-down. This costs about 0.6 uA of cascode leakage at ff_hot (0.78 uA
   in all, against 3 uA), and also shortened the wake-up at ss_cold from 116
   to 82 ns.

Transfer sweep start
   At ff_cold, where Rx is low, the sweep that started at 0.04 V on Y began
   at 5.16 uA, so the transfer measurement refused it. The sweeps now start
   at 0.03 V.

Recovery after Y below ground
   In the recovery testbench (Y held at -0.3 V through its 1 kohm source for
   1 us, then returned to 0.3 V) the Z current took 193 to 334 ns to settle
   within 1%, worst at ss_hot, and 200 ns after the return it was still 97 to
   99.5% low at tt, ss_hot and ff_hot. Two effects held the core at zero
   current. With Y below ground MN1 pulls G down to one threshold above Y, X
   cannot follow below 0 V, so MN2 and MN9 are cut off, and after the return
   only the 0.3 uA floor kick lifts G, which must climb by about 0.6 V. MN7
   also pins C at 0 V while Y is negative, so MN9 starves and E rises to 1.0
   to 1.35 V. MN8 then drew 184 to 223 uA from VSS into Y during the
   excursion and held Y near 0.1 V for up to 300 ns after it, with 200 uA
   flowing into the pin. A weak long device from E to C (MN34) now keeps E
   near a threshold above C, and a slew aid (MN30 to MN33) drives G with 15
   to 20 uA while MN1 is cut off and the kick is active. Recovery now takes
   65 to 107 ns, and 104 to 127 uA flows out of Y while it is held low. The
   aid stays off in every steady state, including 20 mismatch samples at vy =
   -0.05, 0 and 0.01 V at tt, ss_cold and ff_hot (hand runs). Transfer,
   offset, stability, power-down and the bandwidth at vy = 0.3 V are
   unchanged to three digits. The wake-up moved from 56.6 to 58.1 ns at tt
   and from 71.2 to 65.2 ns at ss_hot, the bandwidth at vy = 0.05 V fell by
   up to 0.8% (MN30 adds to the gate capacitance of G), and the largest Y
   current of the transfer sweep at ff_hot rose from 0.09 to 0.13 uA.

Recovery to the bottom of the range
   Returning Y to 0.05 V instead of 0.3 V is slower, 283 ns at ss_cold and
   393 ns at ff_hot (446 and 612 ns before the fix), in hand runs of the
   recovery testbench with the return level changed. The aid stops once
   MN1 conducts again, and the rest is the light-load response, since even
   a plain step of Y from 0 to 0.05 V takes 122 and 197 ns at those
   corners.

Wake-up shape at ss_cold
   After the enable edge the Z current rises to 12.8 uA within 20 ns, falls
   back to zero for about 30 ns while the one-shot is still on, overshoots by
   6.5% and settles at 83 ns (hand run of the wake-up testbench). The first
   rise is the buffer starting up. Its follower source climbs by 0.9 V in 12
   ns as PB settles and charges the follower gate through Rz, and the rise
   disappears when the buffer input is driven from a copy of Z. The zero
   follows from VCP, which is held at VDD in power-down and only comes down
   once MP12 has charged the replica sink gate Q, about 40 ns after D2 falls.
   Until then the Z cascode is off and MP6 charges S6 to VDD. S6 discharges
   into Z when VCP is released, and the buffer input adds to the overshoot as
   Z rises. Nothing is changed. The wake-up row holds with 83 ns, and Z
   carries no defined value before the wake-up time. A faster release would
   need a stronger replica sink at enable, which moves the cascode bias, or
   VCP held low in power-down, which opens a path from VDD through MP10 and
   MP11. The same lag of VCP costs about 40 ns of the recovery time above.
   VCP is now tied to Q while the one-shot runs (see *VCP waiting on its
   floor* under Light-load start), which releases it within about 10 ns.

Light-load start
----------------

The figures below come from ``signoff sim`` runs of the wakeup, from_zero,
enable_z and noref testbenches at every corner, on the schematic while a
change was tried and on the extracted core once it was kept.

VCP waiting on its floor
   With 0.05 V on Y the wake-up took 200 to 805 ns (extracted, ss_cold
   worst). After the one-shot ended, iZ fell back to zero for about 650 ns
   while VCP fell from VDD on the replica's 0.2 to 0.4 uA floor, because the
   replica's current is a copy of iX, which is a few uA at that input. The
   cascodes held MP4 and MP6 off meanwhile, so nothing returned current into
   G. MN35 now ties VCP to Q while the one-shot runs. VCP then falls within
   about 10 ns to where the replica diodes and the sink diodes meet, and Q is
   charged when the replica takes over. The wake-up at 0.05 V is now 107 to
   175 ns on the extracted core.

Sink on VCP instead of the tie
   A one-shot sink of 20 uA (eight NB units) on VCP brought VCP to 0.15 V at
   ss_cold within the pulse, but Q was still uncharged when the pulse ended,
   and VCP climbed back to 0.62 V on the floor before the replica caught up.
   The wake-up at 0.05 V was 163 ns on the schematic at ss_cold against 133 ns
   with the tie, so the tie was kept.

Z below ground at every enable
   Z fell to -0.5 to -0.75 V 30 to 42 ns after every EN edge (extracted),
   and MP6C saw up to 2.45 V. PB falls from VDD on the 10 uA copy alone
   and takes about 60 ns, so the buffer's detector read IREF as missing and
   the lift drove OUT and LEVEL to VDD. When the detector released, the
   follower pulled LEVEL down by about 1.3 V within a few ns, and its gate
   capacitance pulled Z below ground. The one-shot now sinks 5 uA more from
   PB, so the detector sees PB 21 to 27 ns after EN, and the lift waits 40
   to 85 ns after EN on a slow ramp of its own. Z stays above -18 mV.

Lift held off by the one-shot
   The lift was first gated by the one-shot's BUSY. With IREF open the
   one-shot's timer never runs down, since its sink is an IREF copy, so the
   lift never came and OUT ended 0.67 V below VDD at ss_cold in the noref
   testbench. The lift now has its own delay, which needs no IREF.

Detector precharged high
   Holding DETECT at VDD in power-down, so that the lift could not act at
   enable, made the noref_hold figure 319 ns at ff_hot. With IREF open the
   NB bucket charges NB and the IREF node to about 0.5 V at enable, the PB
   copy and the PB boost pull PB partly down, and the weak sink then takes
   hundreds of nanoseconds to discharge DETECT. Not kept.

Fast tie and ENI edge
   With MN35 at W = 1 um, L = 0.15 um, VCP swung by 1.2 V within 2 ns and
   MP6C's gate-drain capacitance pulled Z to -60 mV. ENI's fast edge had
   already lifted VCP to 1.975 V with VDD at 1.9 V, through the power-down
   pull-ups, so MP6C saw 1.94 V at ff_hot against the 1.95 V to which the
   kit holds its models. MN35 is now L = 1 um and ENI's pull-up W = 1 um, so
   ENI rises over a few nanoseconds while the pull-ups still conduct. Z dips
   by at most 23 mV and MP6C sees at most 1.92 V (extracted).

Wake-up against the kick
   After the one-shot at 0.05 V, iZ settles on the light-load pole of the
   mirror, with a time constant of 30 to 40 ns at ss_hot, from wherever the
   one-shot left it. A weaker or shorter kick ends closer to the final
   current at the hot corners (90 to 140 ns at ss_hot), but leaves D2 high
   at ss_cold, where MP3 must fall by 0.65 V, and MP4 stays off after the
   pulse (179 to 204 ns). The 40 uA, 40 ns one-shot is kept.

Step from a rest at 0 V
   With Y resting at 0 V the proportional kick held the core near 1 uA, and a
   step to 0.05 V took 250 ns at ss_hot and 207 ns at ff_hot (extracted).
   G must rise by about 0.13 V and D2 fall by 0.1 V on the idle current, and
   the positive loop's gain is near 0.8 at 1 uA. A kick gain of 8 brought
   ss_hot to 194 ns on the schematic but peaked by 2.5 dB at vy 0.01 V. A
   floor three times the old one gave 123 ns but raised the offset at vy
   0.05 V from 3.5 to 6.0 mV at ss_hot, since the kick no longer faded below
   the bottom of the range. The floor MN17 is now doubled and MP19 doubled:
   the core idles near 1.5 uA, the step settles in 77 to 160 ns, the offset
   at vy 0.05 V is unchanged to three digits at every corner, and nothing
   peaks. The recovery from -0.3 V also became faster (78 to 111 ns against
   120 to 159 ns). The cost is in the X resistance near 5 uA, a stretch
   figure, which rose from 157 to 334 ohm at ff_cold and from 184 to 222 ohm
   at tt, since the kick still acts there when vy is below 0.05 V.

PB boost against the wake-up at 0.3 V
   A boost of 20 uA tripled the buffer current during the one-shot, so OUT
   rose above full scale and fell back when the pulse ended, and that fall
   reached iZ through the follower's gate capacitance. The wake-up at 0.3 V
   was 71 to 80 ns. A boost of 5 uA still settles the detector within the
   lift's delay and gives 51 to 70 ns (extracted), against 57 to 98 ns before
   the light-load changes.

Late IREF
   With IREF arriving 10 ns to 500 ns after EN, the detector released only
   after the lift's delay, and the return, gated straight by DETECT, closed
   within a few ns. LEVEL fell by about 1.5 V and Z reached -0.55 to -1.0 V
   (schematic). Fading the lift instead did not help, since the follower
   discharges LEVEL through the damping resistor whatever holds OUT. The
   return's gate now rises over about 30 ns on a weak device and a 130 fF
   capacitor, and is held high in power-down and during the lift's delay.
   Its pull-down is slowed too, because at ff_hot a detector still rising
   as the delay ended tripped the return for a moment and Z reached
   -0.26 V. With IREF 10 or 500 ns late, Z now stays above -0.16 V
   (extracted, ff_cold worst), and noref_hold is 68 to 141 ns.

Floating boost node
   The boost's switch sat between PB and its NB-gated sink, so the node
   between them floated while NB rose at enable and reached 4.5 V at ff_hot
   for about a nanosecond (schematic, the kit's charge model). The switch is
   now on the VSS side.

Ramp undershoot
   The ramp's charging device (W = 0.42 um, L = 8 um) coupled ENB's fall onto
   RAMP, which went to -0.21 V and put 2.11 V across it. It is now L = 3 um
   with a 400 fF capacitor, and RAMP stays above -20 mV.

One-shot without IREF
   The one-shot's timer runs on an IREF copy, so with IREF open it never ends,
   VCP stays tied to Q, and the supply draws up to 68 uA at ff_hot with Y at
   0 V. A floor of four long devices in series beside the timer sink, their
   gates switched by ENI, left their inner nodes floating, and the kit's
   charge model drove them to 20 V. With static gates and a switch on top
   the floor carried about 3 uA, cut the one-shot to 16 to 25 ns, and the
   wake-up at 0.05 V reached 232 ns at ss_cold. Not kept. The datasheet
   states the outcome.

Kicks above VDD at enable
   ENI's edge and NB's rise through the bucket push VCP and K above VDD for a
   few nanoseconds, through the channel charge of the power-down pull-ups and
   of the floor devices on NB. VCP reaches about 1.93 V at the ff corners,
   so MP6C sees at most 1.93 V (extracted). A wider VCP pull-up raised the
   kick, and MN17 at W = 0.5 um, L = 8 um lightened NB, which then overshot
   and lifted VCP by 15 mV more. Neither was kept. K reaches 2.18 to 2.21 V
   at ff_hot and ff_cold on the schematic, against 2.16 to 2.19 V before the
   light-load changes, so MP31 sees up to 2.3 V between gate and drain for
   11 to 17 ns at each enable. No row holds K.

Layout
------

X capacitance and the bandwidth
   Removing the schematic's estimated loads from the core (the 120 fF p-well
   capacitor and 4 to 8 fF of wire on each node) lowered the bandwidth at
   tt from 40.7 to 35.3 MHz, not raised it. A capacitor of 120 fF on X,
   whether to VDD or to VSS, alone restores 40.6 MHz in the bandwidth
   testbench at tt, so capacitance on X helps the response from Y to OUT.
   The mechanism was not analysed further. The extracted core brings 66 fF
   on X and gives 37.9 MHz at tt and 27.9 MHz at ff_hot.

Latch-up rules with end taps
   The first placement had one tap at each end of every well, and Magic's
   latch-up rules (LU.2, LU.3) failed. Every well and substrate group is now
   closed by a tap ring on its own net.

D2 capacitance
   The extracted D2 carries 54 fF of wiring and junction capacitance, against
   the 8 fF estimate that the schematic had. About 21 fF of it belongs to the
   bank's own device geometry, and the D2 gate lane runs across the bank
   with no other lane beside it. The bandwidth at vy = 0.3 V still meets its
   row at every corner (27.9 MHz at ff_hot).

Recovery on the extracted core
   Recovery after Y held below ground takes 120 to 159 ns on the extracted
   core, against 65 to 107 ns on the schematic. The extracted KICK node
   carries 48 fF of wiring, which the slew aid must charge, and the
   difference was not traced further. The row holds at every corner.

Gain and trim
-------------

The figures below come from reduced decks of the macro on the kit's models
(schematic, tt unless named), run while each form was tried.

Gate switches on every group
   The first form built kG from four groups of two Z units, three of them
   switched by a transmission gate of W = 0.5 um between D2 and the units'
   gates. The bandwidth at vy 0.3 V fell from 35.5 to 9.4 MHz at the default
   code and to 7.2 MHz at kG 2, since each switch and the 150 fF of its
   units' gates formed a pole below the D2 pole. With larger lvt gates
   (a two-half switch, below) the default code still lost 13 to 24% over
   the corners, and even an ideal switch left the default code 8% short,
   from the switches' own capacitance on D2. The four units of the default
   code now sit on D2 with no switch, and kG 0.5 steers two of them to VSS
   through a pair of dump cascodes, so only kG 1.5 and 2 switch gates.

Leakage of an open gate switch
   A single lvt switch whose off side sits at VDD leaks into D2 at Vgs = 0:
   2 uA for W = 10 um, L = 0.35 um, and 37 nA at L = 1 um, at ff_hot, which
   would take 0.7% or more of iZ at 5 uA. Regular-Vt switches cannot pass D2
   at ss_cold (0.78 V at 60 uA). Each gate switch is now two lvt halves
   whose middle is tied to R1 when open, so the half on D2 sees its gate
   0.3 V or more above both its terminals. The other half's leakage goes
   into R1 and moves VCP by a few millivolts.

Power-down current with the gain and trim
   The first cut drew 2.37 uA at ff_hot in power-down against 1.04 uA
   before. The code logic at L = 0.15 um leaked about 50 to 130 nA a gate,
   the off groups' cascodes leaked into Z with their sources held at VDD,
   and the dump cascodes leaked from VDD to VSS. The logic is now at
   L = 0.5 um, an off group floats between two off devices in power-down
   (its tie to R1 and its hold to VDD are each gated), and the dump returns
   through a switch that opens in power-down. The macro draws 1.16 uA at
   the default code and 1.39 uA at kG 2 (ff_hot, schematic).

Gain step pumping VCP and D2
   With the gain code stepped at the pins, kG 0.5 to 2 with Y leaving a
   rest at 0 V for 0.05 V settled in 251 ns at ss_cold and 233 ns at
   ss_hot (``gain_step``, schematic). The off groups' cascode gates, held at
   VDD, lifted VCP from 0.44 to about 1.0 V when they joined it, which
   starved every cascode on VCP, MP4C among them, and the replica sink,
   which runs at a few uA here, took about 150 ns to pull VCP back. The
   units' gates, held at VDD too, lifted D2 by 70 to 150 mV. A change of the
   gain code now fires the kick and the tie of VCP to Q, as the one-shot
   does at enable.

Re-firing the whole one-shot
   Re-arming the enable one-shot's timer on a code change (40 ns of kick and
   tie) brought ss_cold to 193 ns but left ss_hot at 230 ns, since 20 uA
   into G for 40 ns at 5 uA overshot iZ by about 200%. Ideal pulses showed
   that the tie needs to be long and the kick short: a 15 ns kick gave 50 to
   145 ns, a 10 ns kick 137 ns at ss_hot. The bias block now compares each
   code pin with a copy of itself delayed by a slow inverter, and fires the
   kick and the tie for about 15 ns on every edge, apart from the timer. The
   nine cases settle in 38 to 181 ns over the five corners (ss_hot with Y
   held at 0.05 V worst).

Narrow splitter
   The trim's one-weight splitter, a single device of W = 0.42 um and
   L = 2 um, carried about 1.45 weights against its wider neighbours, from
   the kit's narrow-width effect. The step between the two top codes was
   0.27% of k at tt and 0.31% in two of five mismatch samples, against the
   0.3% row (``trim_step``, schematic). At L = 3 um it carries close to one
   weight, the weights of the first six bits read 1, 1.96, 2.84, 4.57, 7.37
   and 13.6, and the largest step is 0.19% nominal and 0.25% at most over
   ten samples at tt (extracted).

Budgets missed
--------------

These figures meet their rows but not the budgets that keep margin.

- Systematic offset at vy = 0.05 V reaches +5.1 mV at ff_hot (budget
  1.5 mV). MN2 runs at 1.2 to 1.5 V of Vds against 0.5 V on MN1, and in weak
  inversion nfet_01v8 carries 10 to 20% more current for that step. At
  vy = 0.5 V and ss_cold it is -4.3 mV, where MP4 and its cascode run short
  of headroom under G.
- The bandwidth at ff_hot is 28.9 MHz (budget 26 MHz at ss_hot, met there
  with 31.8 MHz).
- The core draws about 4.5 iX (budget 3 iX plus the compensation), so the
  macro takes 0.33 mA at tt against the 0.35 mA budget.
- In the bias block one PB unit sources 9.8 uA at ss_cold (-2%), with the
  lvt PB diode holding PB at 0.67 V (see *Supply ripple through the PB line* under
  Buffer). NB and PB settle to 1% in 45 to 59 ns after enable against 40 ns
  in the wake-up budget.
- The offset at 3 sigma is 6.9 mV at tt, within its 7.6 mV budget, but
  reaches 9.1 mV at ff_hot and 7.8 mV at ss_hot and vy = 0.05 V in ``make
  mismatch`` (extracted core), where the systematic part above adds to the
  spread.
- noref_hold takes 68 to 141 ns against 200 ns, since the lift waits for
  its delay (*Light-load start*).
- A gain step settles in 146 to 173 ns at ss_cold, ss_hot and ff_hot with Y
  held at 0.05 V (``gain_step``, extracted core), against a 150 ns budget.
  The core restarts from the kick's short pulse at 5 uA, where the D2 pole
  is near 8 MHz.
- The trimmed transfer reaches 1.37% at mean plus 3 sigma at ff_hot
  (``transfer_trimmed``, 50 samples) and 1.1 to 1.4% over the four gain
  codes there (``make trim-codes`` with five samples), against a 1% budget. The code is found at 27 C, and the leakage and
  channel-length terms that appear at 125 C return on top of the trimmed
  error, which the trim cannot follow.
- The bandwidth at kG 0.5 and 2 falls to 23.1 MHz at ff_hot (extracted),
  since kG 0.5 puts half the current into Z with the D2 load of kG 1 and
  kG 2 adds four units to D2.
- The largest trim step reaches 0.254% in one of 50 samples at tt
  (``trim_step``), against a 0.25% budget and the 0.3% row.

Transfer under mismatch
-----------------------

The Z mirror's mismatch sets the transfer spread. Each attempt below was run
with mismatch samples of the transfer testbench at tt.

Attempt 1
   PMOS units of W = 16 um, L = 1 um: a transfer sigma of about 3%.

Attempt 2
   PMOS units of W = 10 um, L = 1.6 um: sigma 2.46% at 5 uA and 1.09% at
   50 uA at tt, so mean plus and minus 3 sigma reaches 7.4% and 3.7%. At
   ss_hot the sigma is 2.18% at 5 uA. A 3-sigma spread of 2% at 5 uA needs
   about 1000 um2 a PMOS, which would bring the D2 pole down to about 3 MHz.

The same units, drawn and extracted, give 7.8% and 3.9% at 3 sigma at tt in
``make mismatch`` on this revision (8.2% and 3.8%, and 7.4% and 3.7% before
that, as the bias and buffer devices changed the mismatch draws), and 6.9
to 9.8% at 5 uA and 3.3 to 5.1% at 50 uA over the five corners, worst at
ss_cold. Each attempt has its record in doc/attempts, which the two rows
name as out of reach.

Attempt 3
   Every PMOS unit of the bank at L = 3.2 um (128 um2), on the schematic
   with 50 mismatch samples of the transfer testbench: sigma 1.24% at 5 uA
   and 0.47% at 50 uA at tt, so 3.7% and 1.6% at 3 sigma (3.4% and 1.5% at
   ss_hot). The spread halves, since the area doubles and gm/I falls, but
   D2 carries twice the gate capacitance. The bandwidth at vy 0.3 V falls to
   11.2 MHz at tt and 8.9 MHz at ss_hot, against the 20 MHz row, so the
   change was not kept.

With the bandwidth row binding, the untrimmed Z mirror cannot reach 2% at
3 sigma at 5 uA, and reaches it at 50 uA only by losing the bandwidth. Both
rows stay unmet with the attempt 2 units. A trimmed mirror belongs with the
programmable gain of the later ECCII work.

The bank is pfet_01v8_lvt for headroom: as a diode of four units at 60 uA
and ss_cold, pfet_01v8 needs 1.38 V of source-gate voltage and would put D2
at 0.32 V, under the 0.55 V of X, where pfet_01v8_lvt needs 0.93 V. The
kit's threshold mismatch slope is 13.9 mV um for pfet_01v8_lvt at these
sizes against 5.9 for pfet_01v8, which sets most of the spread.

Buffer
------

Peaking of a plain follower
   A single follower of W = 120 um, L = 1 um peaked by 1.7 dB at tt and
   1.85 dB at ss_hot. Its 0.45 pF of bootstrapped gate capacitance against
   Rz makes the output inductive into 1 pF. The follower is now 50 um wide,
   with a drain bootstrap and a damping resistor.

Gain of a short follower
   Without help a short follower reached a gain of only 0.84 (L = 0.35 um)
   to 0.94 (L = 0.6 um) at ff_hot, where OUT sits near 0.4 V. A second lvt
   PMOS with its gate on IN now carries the follower's drain, so the drain
   moves with IN and the follower's Vsd stays constant.

Follower out of saturation
   With the bootstrap, an L = 0.35 um follower left saturation at ff_hot
   (Vsd about 0.2 V) and the gain fell to 0.90. The follower is now
   L = 0.7 um, whose higher threshold keeps it saturated.

Bootstrap device too wide
   At 200 to 400 um the bootstrap device raised peaking and the input
   capacitance. It is now 100 um.

Peaking at ss_cold
   The follower still peaked by 0.70 dB at ss_cold, where its gm is highest.
   A 300 ohm res_high_po in series with OUT brings it to 0.03 dB.

Input capacitance
   With 60 and 120 um devices the input capacitance at 150 MHz was 184 fF at
   ss_hot, which put the Rz pole at 145 MHz. The 50 and 100 um devices give
   163 MHz.

Supply ripple through the PB line
   The supply testbench (``signoff sim signoff/ccsense.toml supply``,
   extracted core) put the ripple at OUT at -24.9 dB of the ripple at the
   VDD pin at 1 MHz at ss_cold and -29.4 dB at ss_hot, against -43.3 and
   -50.7 dB at Z. The PB diode was a pfet_01v8, which needs 1.43 V at
   10 uA at ss_cold, so PB sat at 0.27 V. The four NMOS copies that feed
   the diode (Vdsat 0.23 V) then ran at the edge of saturation with 1.2 uS
   each against 54 uS in the diode. PB follows 92% of the ripple, so the
   diode current moved by 4.4 uA/V, the ten sources by 44 uA/V, and the
   follower (0.93 mS) turned that into -26 dB at OUT. The sources' own
   output conductance adds 4.3 uA/V (-47 dB). At ss_hot PB sat at 0.44 V
   with 0.47 uS a copy (-30 dB by the same estimate). The n-well of the
   sources and the gate-drain capacitance from PB to LEVEL stay below
   -70 dB at 1 MHz, since PB follows VDD, and the drain bootstrap has no
   terminal on VDD. A hand run with an ideal current source in place of the
   copies gave -38.6 dB at ss_cold and -41.7 dB at ss_hot (schematic).

   Hand runs of the supply testbench on the schematic at ss_cold compared
   the ways to make the diode current independent of VDD:

   .. list-table::
      :header-rows: 1

      * - PB diode and sources
        - 1 MHz (dB)
        - 10 MHz (dB)
        - Drawback
      * - pfet_01v8, W = 2 um, L = 1 um (first landing)
        - -25.0
        - -19.9
        -
      * - pfet_01v8, W = 8 um, L = 1 um
        - -34.0
        - -22.8
        - four times the gate load on PB
      * - the same with an lvt NMOS cascode on the copies, gate on IREF
        - -36.5
        - -23.2
        - copies in triode, 5% low
      * - NMOS follower driving PB from the diode's drain
        - -35.4
        - -23.2
        - a loop, which peaks by 8 dB near 200 MHz
      * - pfet_01v8_lvt, W = 2 um, L = 1 um
        - -32.9
        - -23.2
        - 1.1 uS a source
      * - pfet_01v8_lvt, W = 4 um, L = 2 um
        - -35.2
        - -24.1
        - 0.1 uA more power-down current at ff_hot

   The PB diode and the ten sources are now pfet_01v8_lvt of W = 4 um,
   L = 2 um. PB sits at 0.67 V at ss_cold, each copy carries 0.1 uS, and a
   PB unit sources 9.8 uA there instead of 9.3 uA. Extracted, OUT/VDD is:

   .. list-table::
      :header-rows: 1

      * - Corner
        - 1 MHz, before (dB)
        - 1 MHz, now (dB)
        - 10 MHz, before (dB)
        - 10 MHz, now (dB)
      * - tt
        - -35.7
        - -39.2
        - -31.0
        - -33.9
      * - ss_cold
        - -24.9
        - -35.4
        - -20.7
        - -25.8
      * - ss_hot
        - -29.4
        - -37.4
        - -26.9
        - -33.1
      * - ff_hot
        - -37.1
        - -38.4
        - -30.6
        - -32.9
      * - ff_cold
        - -38.8
        - -40.1
        - -33.4
        - -34.5

   At ss_cold most of the rest is the ripple of Z, -43.4 dB at 1 MHz and
   -32.8 dB at 10 MHz, which comes from the core. On the schematic at tt
   the figures went from -35.5 to -38.9 dB at 1 MHz and from -27.8 to
   -30.1 dB at 10 MHz. The lvt sources leak more with PB at VDD, and the
   power-down current at ff_hot rose from 0.78 to 0.89 uA. The bandwidth at
   vy = 0.3 V rose by 0.1 to 1.2 MHz, wake-up and recovery moved by less
   than 1.5 ns, and OUT now spans 0.50 to 1.10 V (0.49 to 1.10 V before).
   With the stronger lift below (*Lift too weak*), ff_hot reads -37.9 dB at
   1 MHz and -32.7 dB at 10 MHz, from ``make datasheet``.

Outcome with IREF open
   With IREF open and EN high (``noref`` testbench, extracted core), the PB
   diode carries only leakage and the buffer has no current. OUT sat at 0.02
   to 0.38 V, different at every corner and plateau of Y and below the
   range, so the comparator would read no current and leave the switch on.
   In power-down OUT is held at VSS so that the comparator reads zero
   current, which is harmless while the regulator is off. With the
   reference missing the regulator may still switch, and in a peak-current
   loop the safe reading is one above every valid reading, which ends each
   on-time at the comparator. OUT is therefore held at VDD, and the
   comparator must read an input at VDD as above its reference.

   A half-unit copy of the PB current (xsense) is compared with a weak sink
   of four nfet_01v8 of L = 16 um in series with their gates on VDD, which
   draws 0.6 to 1.9 uA over the corners. While PB carries its current,
   DETECT sits 30 to 80 mV below VDD. Without it, the sink pulls DETECT
   low, xreturn opens the return of the follower's drain bootstrap, and
   xlift0 and xlift1 (gated by ENB and DETECT) lift OUT. DETECT falls once
   the PB diode carries less than 1.2 to 3.8 uA, depending on the corner.
   The detector loads only PB, never IREF. With xreturn at W = 4 um its
   20 mV raised the OUT gain error at ff_hot from 3.0 to 3.6%, because the
   bootstrap cascode has little Vsd there, so it is 20 um wide (3.2%).

   .. list-table::
      :header-rows: 1

      * - Corner
        - OUT from VDD, worst plateau (mV)
        - OUT within 50 mV of VDD after enable (ns)
        - Supply current at vy = 0.5 V (uA)
      * - tt
        - -0.06
        - 649
        - 211
      * - ss_cold
        - -0.93
        - 866
        - 184
      * - ss_hot
        - 0.07
        - 817
        - 177
      * - ff_hot
        - 0.06
        - 401
        - 238
      * - ff_cold
        - -0.01
        - 506
        - 253

   The staircase on Y is 0, 0.05, 0.3 and 0.5 V. The core starts on its own
   only where Y is high enough (at ss_cold it stays at zero current up to
   0.3 V), which does not change OUT. While PB settles after a normal
   enable, the lift acts for about 30 ns, and OUT rises to at most 0.98 V
   (ff_cold, vy = 0, function testbench) before it settles, within the
   wake-up time during which Z has no defined value. The wake-up row did
   not move, the sink adds 0.6 to 1.9 uA to the active current, and the
   power-down current rose by less than 0.01 uA.

Lift too weak
   The first lift pair (W = 0.42 um, L = 1 um) charged the 1 pF load with
   only 1 to 2 uA, so with IREF open OUT took the hold times above and
   crossed the whole valid range on the way, read as a low current for up
   to 423 ns at ss_cold (*Design review*, R-D1). The pair is now
   W = 2 um, L = 0.15 um: ``signoff sim signoff/ccsense.toml noref`` on
   the extracted core gives hold times of 27 to 40 ns over the corners, and
   ``noref_hold`` is held to 200 ns. In a normal enable OUT now rises above
   full scale for about 30 ns while PB settles, the wake-up row is
   unchanged (57 to 98 ns), and the power-down current at ff_hot is
   1.04 uA.

Model
-----

The model's figures below come from the model bench (``signoff sim
signoff/ccsense.toml model --corner CORNER``), on the extracted core with the
bias and buffer schematics. The error is the model's bandwidth from the Y
source to OUT against the transistors' in the same run.

Output admittance counted twice
   The current gain was first taken as iZ/iX at the core's Z port, with the
   core's output admittance also placed across Z. That port current already
   holds what the output admittance takes back, so the model read 1% high at
   tt even when it was built from the simulated responses themselves. The
   current gain is now taken as (iZ + yo vZ)/iX.

Voltage gain at ss_cold
   With vx/vy taken as a flat beta behind the X impedance, the model put the
   bandwidth at 63 MHz at ss_cold against 48 MHz on the transistors. The
   voltage gain from Y to the open X port falls to 0.92 by 50 MHz there, in a
   shelf with little phase. It is now fitted with a pole-zero doublet and a far
   pole.

Current gain beyond one pole
   A single D2 pole missed iZ/iX by 86% below 100 MHz, and two real poles by
   44%. The response needs a pole pair and a right-half-plane zero, and its
   fit stops at 150 MHz, since above it the gain rises again at ss_cold.

Buffer input
   Taken as a plain capacitance, the buffer's input moved the model's bandwidth
   by 12% at tt. The follower's cgs sees only what the output fails to follow,
   so the input is s (cgd + cgs (1 - H)), with H the buffer's own fitted
   response. Its real part turns negative above about 10 MHz.

Y and X ports
   An ry with cy missed the Y admittance by up to 5% of the 1 kohm source at
   ss_cold, where a capacitance of 0.3 pF fades above 12 MHz. The Y port now
   has that fading capacitance and a band-pass conductance. The X impedance
   rises in two steps at ss_cold (1.5 kohm at 30 to 50 MHz, then 2.7 kohm at
   150 MHz), so it has two inductive sections.

Flat response at ss_cold
   The transistors' response at ss_cold falls by only 0.07 dB per MHz near its
   -3 dB point, so an error of 1% in magnitude moves the bandwidth by about
   1.3 MHz. There the model reads 5.2% high, against 0.8 to 2.7% at the other
   corners and 1.2% at tt (``make model-corners``).
