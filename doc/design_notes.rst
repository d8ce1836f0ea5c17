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
