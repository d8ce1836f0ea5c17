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
   several microamperes of current at X, a 29% transfer error. The junction
   is modelled as a fixed 120 fF capacitor from X to VDD (400 um2 and 80 um
   of well at 1.5 V of reverse bias), and its leakage is left out until the
   extracted netlist replaces it.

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
- In the bias block one PB unit sources 9.32 uA at ss_cold (-6.8%), since
  PB sits at 0.27 V and the NMOS copy runs at 0.26 V of Vds against 0.89 V
  in the reference. NB and PB settle to 1% in 45 to 59 ns after enable
  against 40 ns in the wake-up budget.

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
