ccsense current-sense front end
===============================

.. the blocks between ".. begin generated: NAME" and ".. end generated: NAME" are written by
   doc/datasheet.py (make datasheet), which runs the simulations that they quote, and every other
   line is kept by hand

ccsense senses the inductor current of an integrated buck regulator for its peak-current loop. It
is a CMOS second-generation current conveyor (CCII+) in SKY130 with 1.8 V devices, delivered as a
hard macro with a power-down pin. The X current is mirrored back into the input follower, so both
followers carry the same current and X follows Y without a load-dependent gate-source drop. Rx
(10 kohm) turns Vy into iX, a cascoded PMOS mirror copies iX into Rz (5 kohm), and a PMOS source
follower drives OUT. The gain from Y to Z is Rz/Rx = 0.5 V/V, and Rx and Rz are built from one
res_high_po unit, so the ratio holds over process and temperature.

::

                 EN   IREF
                  |    |
            +-----v----v-----+  NB, PB, ENI, ENB, KICK
            |  ccsense_bias  |-------------+------------------------+
            +----------------+             |                        |
                                   +-------v----------+     +-------v--------+
    Y (0.05-0.5 V, 1 kohm) ------->|  ccsense_core    |--Z->| ccsense_buffer |---> OUT (1 pF)
                                   |  follower pair,  |  |  | PMOS follower  |
                                   |  mirror feedback,|  |  +----------------+
                                   |  cascoded Z copy |  Rz 5k
                                   +--------+---------+  |
                                            X            VSS
                                            Rx 10k
                                            |
                                            VSS

The tables and plots below are written by ``doc/datasheet.py`` (``make datasheet``) from the
ngspice runs that each one names. A schematic figure has every block simulated from its
schematic. An extracted figure has the core extracted by Magic with its capacitance and the bias
and buffer blocks from their schematics with estimated wire loads, as in sign-off.

Application
-----------

The sense replica of the power stage gives a ground-referenced voltage of 0.05 to 0.5 V,
proportional to the inductor current, and drives Y through 1 kohm. OUT drives the 1 pF input of
the PWM comparator, which ends the on-time when OUT reaches its reference. OUT is Vz plus one
source-gate drop of the buffer, so the reference must carry the same level shift (see `Output
level`_). IREF takes 10 uA from a reference that is not VDD. With EN low the macro draws leakage
only and holds OUT at VSS. With IREF missing it holds OUT at VDD, so the comparator must read an
input at VDD as above its reference (see `IREF absent`_).

Ports
-----

====  =========  ===================  ==================================================================
Port  Direction  Range                Function
====  =========  ===================  ==================================================================
VDD   supply     1.7 to 1.9 V         analog supply
VSS   supply     0 V                  ground and substrate
EN    input      0 or VDD             1 is active, 0 is power-down
IREF  input      10 uA into the pin   reference current, from a source other than VDD
Y     input      0.05 to 0.5 V        replica voltage, from a 1 kohm source
OUT   output     see `Output level`_  Vz plus one source-gate drop, into 1 pF, held at VSS in power-down
====  =========  ===================  ==================================================================

Operating conditions
--------------------

The macro is characterized at five corners. Slow transistors are paired with high resistors and
capacitors, and fast transistors with low ones.

.. begin generated: corners

=======  =======  =====  ===========  =====================
Corner   Process  VDD    Temperature  Resistors, capacitors
=======  =======  =====  ===========  =====================
tt       tt       1.8 V  27 C         nominal
ss_cold  ss       1.7 V  -40 C        high
ss_hot   ss       1.7 V  125 C        high
ff_hot   ff       1.9 V  125 C        low
ff_cold  ff       1.9 V  -40 C        low
=======  =======  =====  ===========  =====================

.. end generated: corners

Absolute ratings
----------------

No stress outside the operating range has been simulated except on Y. The recovery testbench
drives the Y source to -0.3 V and the overrange testbench to VDD, each through the 1 kohm source
for 1 us, and both return it to 0.3 V. Below ground the Y compensation sinks current out of Y,
and above the range iZ rises past its full-scale value until the core saturates. Neither leaves a
state that outlasts the excursion.

.. begin generated: ratings

===============  ==============================  =============================================================================
Pin              Rating                          Basis
===============  ==============================  =============================================================================
VDD              1.7 to 1.9 V                    the specification's range, no stress beyond it simulated
EN               VSS to VDD                      1.8 V CMOS input
IREF             10 uA into the pin              8 and 12 uA not run
Y, above range   VDD through 1 kohm for 1 us     up to 124 uA into Y (ff_hot), iZ back within 1% in at most 34 ns (ss_hot)
Y, below ground  -0.3 V through 1 kohm for 1 us  up to 126 uA out of Y (ss_cold), iZ back within 1% in at most 159 ns (ss_hot)
===============  ==============================  =============================================================================

The Y rows come from the overrange and recovery testbenches, which return Y to 0.3 V after the excursion, in the extracted runs (`Runs`_).

.. end generated: ratings

Electrical characteristics
--------------------------

Each row of the specification is listed below with its limit. A row holds at every corner unless
its limit names a corner, and a stretch row gates nothing.

.. begin generated: rows

====================  ===========================  =============================================================================================================================================
Row                   Limit                        Definition
====================  ===========================  =============================================================================================================================================
function              at most 0                    checks missed by the whole macro in a transient from enable through a staircase on Y
function_tt           at most 0 at tt              checks missed by the whole macro in a transient from enable through a staircase on Y
transfer              at most 2 %                  Z/X current transfer, worst \|iZ/iX - 1\| for X currents of 5 to 50 uA
transfer_fine         at most 0.5 %, stretch       Z/X current transfer, worst \|iZ/iX - 1\| for X currents of 5 to 50 uA
bandwidth             at least 20 MHz              -3 dB bandwidth from the Y source to the buffer output with a 1 pF load, vy 0.3 V
offset                at least -10, at most 10 mV  X-to-Y offset, untrimmed, mean plus and minus 3 sigma of mismatch, vy 0.05, 0.5 V, 50 mismatch samples
transfer_mismatch     at least -2, at most 2 %     Z/X current transfer error at 5 uA, mean plus and minus 3 sigma of mismatch, 50 mismatch samples
transfer_mismatch_50  at least -2, at most 2 %     Z/X current transfer error at 50 uA, mean plus and minus 3 sigma of mismatch, 50 mismatch samples
wakeup                at most 200 ns               from the enable edge until the Z current stays within 1% of its final value, vy 0.3 V
wakeup_rearm          at most 200 ns               from the enable edge that ends a 5 ns low pulse until the Z current stays within 1% of its final value, vy 0.3 V
recovery              at most 200 ns               from the edge that returns Y to 0.3 V after 1 us at -0.3 V until the Z current stays within 1% of its final value, vy 0.3 V
overrange             at most 200 ns               from the edge that returns the Y source to 0.3 V after 1 us at VDD until the Z current stays within 1% of its final value
stability             at most 1 dB                 peaking of the responses from the Y source to X and to the buffer output, the start-up kick loop included at 0.01 V, vy 0.01, 0.05, 0.5 V
startup               at most 10 mV                \|Vx - Vy\| after a slow supply ramp with EN high, so a conveyor left in its zero-current state fails, vy 0.05, 0.5 V
powerdown             at most 3 uA at ff_hot       supply current with EN low, taken from a transient, bench reference current excluded, vy 0.5 V
active                at most 0.6 mA at tt         supply current with EN high, taken from a transient, bench reference current excluded, vy 0.5 V
supply_rejection      at most -30 dB               gain from ripple at the VDD pin to OUT at 1 MHz, vy 0.3 V; -30 dB keeps 100 mV of ripple within 3.2 mV at OUT, under 1.5% of the 0.225 V span
xres                  at most 20 ohm, stretch      small-signal resistance seen into X with Y held, worst over 5 to 50 uA
aid_off               at most -150 mV at ss_hot    gate-source voltage of the slew aid's follower MN32 at light load, mean plus 3 sigma of mismatch, vy 0, 0.01 V, 50 mismatch samples
noref                 at least -10, at most 10 mV  VDD - OUT at the end of each plateau of a staircase on Y with IREF open and EN high, worst either way
noref_hold            at most 200 ns               from the enable edge with IREF open until OUT stays within 50 mV below VDD, within the wake-up row's 200 ns
model_bandwidth       at most 10 % at tt           \|model bandwidth / transistor bandwidth - 1\|, model fitted to block benches run at the same corner
model_rx              at most 200 ohm at tt        X resistance of the fitted model at vy 0.3 V; 200 ohm is 2% of Rx, so the X voltage under load stays within the transfer row's 2%
====================  ===========================  =============================================================================================================================================

.. end generated: rows

The figures at each corner follow, from the schematic and from the extracted core side by side. A
figure marked "missed" lies outside its limit at a corner where the row is judged. The model
column holds the macromodel's figure where the model gives one.

.. begin generated: electrical

**tt** (1.8 V, 27 C), from the schematic and extracted runs at tt (`Runs`_)

====================  ===========================  ============  ============  =====
Row                   Limit                        Schematic     Extracted     Model
====================  ===========================  ============  ============  =====
function              at most 0                    0             0
function_tt           at most 0 at tt              0             0
transfer              at most 2 %                  0.385         0.385
transfer_fine         at most 0.5 %, stretch       0.385         0.385
bandwidth             at least 20 MHz              35.5          38.2          38.6
offset                at least -10, at most 10 mV  not run       not run
transfer_mismatch     at least -2, at most 2 %     not run       not run
transfer_mismatch_50  at least -2, at most 2 %     not run       not run
wakeup                at most 200 ns               58.1          69.5
wakeup_rearm          at most 200 ns               54.2          54.3
recovery              at most 200 ns               82.2          140
overrange             at most 200 ns               28.8          28.2
stability             at most 1 dB                 0             0
startup               at most 10 mV                2.95          2.95
powerdown             at most 3 uA at ff_hot       0.001         0.001
active                at most 0.6 mA at tt         0.333         0.333
supply_rejection      at most -30 dB               -38.9         -39.2
xres                  at most 20 ohm, stretch      184 (missed)  184 (missed)
aid_off               at most -150 mV at ss_hot    not run       not run
noref                 at least -10, at most 10 mV  -0.000707     -0.00464
noref_hold            at most 200 ns               32.8          31.6
model_bandwidth       at most 10 % at tt           model only    model only    1.19
model_rx              at most 200 ohm at tt        model only    model only    30.9
====================  ===========================  ============  ============  =====

**ss_cold** (1.7 V, -40 C), from the schematic and extracted runs at ss_cold (`Runs`_)

====================  ===========================  ==============  ==============  =====
Row                   Limit                        Schematic       Extracted       Model
====================  ===========================  ==============  ==============  =====
function              at most 0                    0               0
function_tt           at most 0 at tt              0               0
transfer              at most 2 %                  0.649           0.649
transfer_fine         at most 0.5 %, stretch       0.649 (missed)  0.649 (missed)
bandwidth             at least 20 MHz              40.9            49.3            51.9
offset                at least -10, at most 10 mV  not run         not run
transfer_mismatch     at least -2, at most 2 %     not run         not run
transfer_mismatch_50  at least -2, at most 2 %     not run         not run
wakeup                at most 200 ns               83.2            98.4
wakeup_rearm          at most 200 ns               57.9            57.3
recovery              at most 200 ns               84.8            152
overrange             at most 200 ns               29.8            29.2
stability             at most 1 dB                 0               0
startup               at most 10 mV                4.29            4.29
powerdown             at most 3 uA at ff_hot       8.51e-05        8.51e-05
active                at most 0.6 mA at tt         0.303           0.303
supply_rejection      at most -30 dB               -35.2           -35.4
xres                  at most 20 ohm, stretch      143 (missed)    143 (missed)
aid_off               at most -150 mV at ss_hot    not run         not run
noref                 at least -10, at most 10 mV  0.00189         -0.16
noref_hold            at most 200 ns               39.7            39.6
model_bandwidth       at most 10 % at tt           model only      model only      5.22
model_rx              at most 200 ohm at tt        model only      model only      60.9
====================  ===========================  ==============  ==============  =====

**ss_hot** (1.7 V, 125 C), from the schematic and extracted runs at ss_hot (`Runs`_)

====================  ===========================  ============  ============  =====
Row                   Limit                        Schematic     Extracted     Model
====================  ===========================  ============  ============  =====
function              at most 0                    0             0
function_tt           at most 0 at tt              0             0
transfer              at most 2 %                  0.457         0.457
transfer_fine         at most 0.5 %, stretch       0.457         0.457
bandwidth             at least 20 MHz              27.8          29.8          29.6
offset                at least -10, at most 10 mV  not run       not run
transfer_mismatch     at least -2, at most 2 %     not run       not run
transfer_mismatch_50  at least -2, at most 2 %     not run       not run
wakeup                at most 200 ns               65.1          81.7
wakeup_rearm          at most 200 ns               57.5          57.6
recovery              at most 200 ns               107           159
overrange             at most 200 ns               34.8          33.8
stability             at most 1 dB                 0             0
startup               at most 10 mV                3.47          3.47
powerdown             at most 3 uA at ff_hot       0.0393        0.0393
active                at most 0.6 mA at tt         0.298         0.298
supply_rejection      at most -30 dB               -37.1         -37.4
xres                  at most 20 ohm, stretch      235 (missed)  235 (missed)
aid_off               at most -150 mV at ss_hot    not run       not run
noref                 at least -10, at most 10 mV  -0.00583      0.00326
noref_hold            at most 200 ns               37.8          37.6
model_bandwidth       at most 10 % at tt           model only    model only    0.751
model_rx              at most 200 ohm at tt        model only    model only    42.9
====================  ===========================  ============  ============  =====

**ff_hot** (1.9 V, 125 C), from the schematic and extracted runs at ff_hot (`Runs`_)

====================  ===========================  ==============  ==============  =====
Row                   Limit                        Schematic       Extracted       Model
====================  ===========================  ==============  ==============  =====
function              at most 0                    0               0
function_tt           at most 0 at tt              0               0
transfer              at most 2 %                  0.794           0.794
transfer_fine         at most 0.5 %, stretch       0.794 (missed)  0.794 (missed)
bandwidth             at least 20 MHz              26.8            28              28.8
offset                at least -10, at most 10 mV  not run         not run
transfer_mismatch     at least -2, at most 2 %     not run         not run
transfer_mismatch_50  at least -2, at most 2 %     not run         not run
wakeup                at most 200 ns               57.7            60.1
wakeup_rearm          at most 200 ns               57.6            58.1
recovery              at most 200 ns               97.8            151
overrange             at most 200 ns               33.2            33.2
stability             at most 1 dB                 0               0
startup               at most 10 mV                5.09            5.09
powerdown             at most 3 uA at ff_hot       1.04            1.04
active                at most 0.6 mA at tt         0.362           0.362
supply_rejection      at most -30 dB               -37.6           -37.9
xres                  at most 20 ohm, stretch      299 (missed)    299 (missed)
aid_off               at most -150 mV at ss_hot    not run         not run
noref                 at least -10, at most 10 mV  0.00661         0.00547
noref_hold            at most 200 ns               27.4            26.8
model_bandwidth       at most 10 % at tt           model only      model only      2.69
model_rx              at most 200 ohm at tt        model only      model only      35.9
====================  ===========================  ==============  ==============  =====

**ff_cold** (1.9 V, -40 C), from the schematic and extracted runs at ff_cold (`Runs`_)

====================  ===========================  ============  ============  =====
Row                   Limit                        Schematic     Extracted     Model
====================  ===========================  ============  ============  =====
function              at most 0                    0             0
function_tt           at most 0 at tt              0             0
transfer              at most 2 %                  0.34          0.34
transfer_fine         at most 0.5 %, stretch       0.34          0.34
bandwidth             at least 20 MHz              42.8          46            46.9
offset                at least -10, at most 10 mV  not run       not run
transfer_mismatch     at least -2, at most 2 %     not run       not run
transfer_mismatch_50  at least -2, at most 2 %     not run       not run
wakeup                at most 200 ns               53.3          57.4
wakeup_rearm          at most 200 ns               52            52.6
recovery              at most 200 ns               65.2          120
overrange             at most 200 ns               24.2          23.8
stability             at most 1 dB                 0             0.0354
startup               at most 10 mV                2.94          2.94
powerdown             at most 3 uA at ff_hot       0.000141      0.000141
active                at most 0.6 mA at tt         0.376         0.376
supply_rejection      at most -30 dB               -39.8         -40.1
xres                  at most 20 ohm, stretch      157 (missed)  157 (missed)
aid_off               at most -150 mV at ss_hot    not run       not run
noref                 at least -10, at most 10 mV  -0.000481     -0.000357
noref_hold            at most 200 ns               27.3          27.3
model_bandwidth       at most 10 % at tt           model only    model only    2.04
model_rx              at most 200 ohm at tt        model only    model only    23.1
====================  ===========================  ============  ============  =====

offset, transfer_mismatch and transfer_mismatch_50 are not run here, because they are 50-sample mismatch rows, whose figures at every corner are kept in *Corner crossings and mismatch*, section Mismatch (``make mismatch``). aid_off is not run here, because it is a 50-sample mismatch row at ss_hot, which ``signoff run`` judges. The model column comes from ``build/model-corners/model.txt`` (``make model-corners``).

.. end generated: electrical

The testbenches print further figures beside their rows.

.. begin generated: beside

======================================================  =========  ========  =======  ========  ========  ========
Figure                                                  Netlist    tt        ss_cold  ss_hot    ff_hot    ff_cold
======================================================  =========  ========  =======  ========  ========  ========
bandwidth at vy 0.1 V (MHz)                             extracted  16.4      22.1     11.2      11.7      22.2
bandwidth at vy 0.1 V (MHz)                             schematic  16        21.4     11        11.6      21.5
bandwidth at vy 0.05 V (MHz)                            extracted  7.83      10.1     4.97      5.72      11.5
bandwidth at vy 0.05 V (MHz)                            schematic  7.9       10.1     5.06      5.84      11.5
iZ overshoot after Y returns from -0.3 V (%)            extracted  6.69      14.6     1.09      6.87e-05  9.56
iZ overshoot after Y returns from -0.3 V (%)            schematic  0.000245  3.99     0.000152  5.44e-05  0.000251
Y current while Y is held at -0.3 V, into the pin (uA)  extracted  -114      -126     -105      -105      -122
Y current while Y is held at -0.3 V, into the pin (uA)  schematic  -114      -127     -105      -104      -122
OUT/VDD at 1 MHz (dB)                                   extracted  -39.2     -35.4    -37.4     -37.9     -40.1
OUT/VDD at 1 MHz (dB)                                   schematic  -38.9     -35.2    -37.1     -37.6     -39.8
OUT/VDD at 10 MHz (dB)                                  extracted  -33.9     -25.8    -33.1     -32.7     -34.5
OUT/VDD at 10 MHz (dB)                                  schematic  -30.1     -24.1    -28.9     -29.7     -31.1
Z/VDD at 1 MHz (dB)                                     extracted  -50.9     -43.4    -50.6     -50.3     -51.1
Z/VDD at 1 MHz (dB)                                     schematic  -50.5     -42.8    -50       -50       -50.9
Z/VDD at 10 MHz (dB)                                    extracted  -49       -32.9    -47.2     -53.5     -48.5
Z/VDD at 10 MHz (dB)                                    schematic  -40.2     -29.2    -38.4     -40.8     -42.3
======================================================  =========  ========  =======  ========  ========  ========

From the extracted runs and the schematic runs (`Runs`_).

.. end generated: beside

Output level
------------

OUT follows Vz with one source-gate drop of the buffer's pfet_01v8_lvt, whose n-well is tied to
OUT. The drop moves with process and temperature by more than the signal span, so the
comparator's reference must track the level shift of the buffer. The drop also follows the
buffer's current, which is a copy of IREF: 8 uA moves OUT by -21 to -32 mV and 12 uA by +15 to
+28 mV (*Design review*, section Review of the reference detector), so a reference that is built
from the same IREF keeps that out of the reading. The table gives OUT at the end of each plateau
of the function testbench, whose Y source steps through 0, 0.05, 0.1, 0.2, 0.3, 0.5, 0.05 and 0 V.

.. begin generated: level

=======  ============  =====  =======  ======  ======  =======
Plateau  Y source (V)  tt     ss_cold  ss_hot  ff_hot  ff_cold
=======  ============  =====  =======  ======  ======  =======
1        0             0.687  0.861    0.634   0.477   0.699
2        0.05          0.711  0.886    0.657   0.498   0.723
3        0.1           0.735  0.911    0.681   0.522   0.747
4        0.2           0.783  0.959    0.729   0.569   0.796
5        0.3           0.832  1.008    0.778   0.617   0.845
6        0.5           0.929  1.104    0.874   0.714   0.942
7        0.05          0.711  0.886    0.657   0.498   0.723
8        0             0.689  0.865    0.636   0.477   0.701
=======  ============  =====  =======  ======  ======  =======

From 0.05 to 0.5 V on Y, OUT lies between 0.50 V (ff_hot, 0.05 V) and 1.10 V (ss_cold, 0.5 V). At one input the corners move OUT by up to 0.39 V (at 0.3 V), while the whole input range moves it by 0.216 to 0.220 V at any one corner.

OUT at the end of each plateau, from the extracted runs (`Runs`_).

.. end generated: level

Transfer
--------

.. begin generated: transfer

.. figure:: transfer_error.png

   Transfer error against the X current at every corner, with the 5 to 50 uA window of the transfer row and its 2% limit. From the extracted runs (`Runs`_).

.. end generated: transfer

Frequency response
------------------

The core carries no bias current of its own, so the pole at the mirror's diode node moves with
iX and the bandwidth falls at the bottom of the input range.

.. begin generated: response

.. figure:: response.png

   Response from the Y source to OUT at vy 0.3 V, at tt and at the corner of least bandwidth, with each -3 dB point marked. From the schematic runs and the extracted runs (`Runs`_).

.. end generated: response

.. begin generated: sweep

======  ========  =============  ============  ============  =============
Vy (V)  tt (MHz)  ss_cold (MHz)  ss_hot (MHz)  ff_hot (MHz)  ff_cold (MHz)
======  ========  =============  ============  ============  =============
0.05    7.83      10.1           4.97          5.72          11.5
0.075   12.3      16.3           8.09          8.83          17.3
0.1     16.4      22.1           11.2          11.7          22.2
0.15    23.4      32.1           16.8          16.9          30.2
0.2     29.2      39.5           21.7          21.1          36.4
0.3     38.2      49.3           29.8          28            46
0.4     43.6      55.4           35.3          33.5          51.9
0.5     46        59.1           38.4          37.5          53.2
======  ========  =============  ============  ============  =============

.. figure:: bandwidth_vy.png

   Bandwidth from the Y source to OUT against the input level, with the 20 MHz floor of the bandwidth row at 0.3 V. From the bandwidth sweep (`Runs`_).

.. end generated: sweep

Supply rejection
----------------

.. begin generated: supply

.. figure:: supply_rejection.png

   Gain from the VDD pin to OUT (solid) and to Z (dotted) at vy 0.3 V. From the extracted runs (`Runs`_).

.. end generated: supply

Noise
-----

Noise has no row in the specification. The model estimates it from the transistors' .noise, with
Rx, Rz and both followers included (see `Macromodel`_). The bias lines give the largest share at
OUT, through the PB current of the buffer's source.

.. begin generated: noise

.. figure:: noise.png

   Output noise density at OUT at tt, from the transistors' .noise and from the model. From the noise run (`Runs`_).

.. end generated: noise

Enable and power-down
---------------------

With EN low every PMOS gate line of the bias block goes to VDD and every NMOS gate line to VSS,
IREF keeps flowing to VSS, and an NMOS switch holds OUT at VSS, so the comparator reads zero
current. The power-down row is judged at ff_hot, where leakage peaks, and is given here at every
corner.

.. begin generated: powerdown

========================================  =========  ========  ========  =======  =======  ========
Figure                                    Netlist    tt        ss_cold   ss_hot   ff_hot   ff_cold
========================================  =========  ========  ========  =======  =======  ========
supply current with EN low (uA)           extracted  0.001     8.51e-05  0.0393   1.04     0.000141
supply current with EN low (uA)           schematic  0.001     8.51e-05  0.0393   1.04     0.000141
Y current with EN low, into the pin (uA)  extracted  1.13e-05  4.51e-06  0.00117  0.00201  4.55e-06
Y current with EN low, into the pin (uA)  schematic  1.13e-05  4.51e-06  0.00117  0.00201  4.55e-06
========================================  =========  ========  ========  =======  =======  ========

From the extracted runs and the schematic runs (`Runs`_).

Magic extracts the wells of the drawn core as capacitance only, so the power-down current above holds no well junction leakage. The junction testbench of the core estimates it from the kit's diodes at the drawn areas, with the core alone in power-down and Y at 0.5 V.

=========================  =======  =======  ======  ======  =======
Current                    tt       ss_cold  ss_hot  ff_hot  ff_cold
=========================  =======  =======  ======  ======  =======
core devices (nA)          0.689    0.0412   30.7    776     0.0685
p-well junction (nA)       0.00416  0.00413  0.516   0.368   0.00305
deep n-well junction (nA)  0.00182  0.0017   0.713   0.713   0.0019
=========================  =======  =======  ======  ======  =======

From the junction run (`Runs`_).

.. end generated: powerdown

Wake-up
-------

A one-shot on the rising edge of EN injects at least 20 uA into the followers' gate node for about
40 ns, which starts the core from its zero-current state. The wakeup row runs from the EN edge
until iZ stays within 1% of its final value, with 0.3 V on Y, and wakeup_rearm repeats it after a
5 ns low pulse on EN. At the bottom of the input range the start is slower, since the core then
carries only a few uA once the one-shot ends. With 0.05 V on Y, iZ settles 200 ns (ff_hot) to
810 ns (ss_cold) after the EN edge, from the runs kept in *Design review*, section Review of the
reference detector.

.. begin generated: wakeup

.. figure:: wakeup.png

   Z current after the rising edge of EN at vy 0.3 V (top), its distance from the final value with the 1% band (middle), and OUT (bottom). Dotted lines mark each corner's settling time, the dashed line the 200 ns limit. From the extracted runs (`Runs`_).

.. end generated: wakeup

IREF absent
-----------

Without IREF the core still starts and follows Y, but PB carries no current and the buffer has
none. A detector in the buffer compares a half-unit copy of the PB current with a weak sink of
long NMOS devices. With the reference missing it opens the return of the follower's bootstrap
and lifts OUT to VDD through a PMOS pair gated by ENB. A reading above every valid one ends each
on-time at the comparator, which is the safe reading in a peak-current loop. Holding OUT at VSS,
as in power-down, would read zero current and leave the switch on.

The noref testbench runs the macro with IREF open and EN high through a staircase on Y. Its rows
hold OUT within 10 mV of VDD on every plateau (noref) and require it there within 200 ns of the EN
edge (noref_hold). Both are met at every corner (`Electrical characteristics`_). The detector
loads only PB, never IREF. During a normal enable it acts until PB settles, so OUT rises above
full scale for about 30 ns inside the wake-up time, as the OUT panel of the wake-up plot shows.
OUT is valid only once the wake-up time has passed.

The detector is meant for a reference that is missing at enable. It trips only when the PB
current falls below 7 to 25% of nominal, between 0.68 uA (ss_hot) and 2.52 uA (ff_cold) of IREF,
so a weak reference above that reads low rather than high. A reference lost while the macro runs
first lets OUT fall with the buffer current, and reads low for up to about 0.3 us at ss_hot
before OUT goes to VDD. These figures come from the runs kept in *Design review*, section
Review of the reference detector.

Macromodel
----------

The macromodel (ccsense/model.py) follows the CCII+ macromodel of the textbook chapter *CMOS
Current Conveyor* (Chapter 5, in Turkish), section 5.5. Its dc relations are
vx = beta vy + offset - rx iX and iZ = alpha iX + z_offset. Its small-signal part has the Y
admittance, the voltage gain from Y to the open X port with a pole-zero doublet, the X impedance
with two inductive sections across cx, the current gain through the pole pair of D2 with a
right-half-plane zero, the output admittance of the core at Z, and the buffer into 1 pF with its
input admittance s (cgd + cgs (1 - H)). The load is Rx and Rz, and the source is 1 kohm.

The model testbench (``signoff sim signoff/ccsense.toml model``) simulates the blocks at the
corner that it is given: the X, Y and Z port admittances by a test current at each port, the
gains from the Y source, a dc sweep of Y and the macro's .noise. It fits every relation with
scipy, and fails when a fit misses its data by more than 10% below 100 MHz. It then predicts the
bandwidth from the Y source to OUT, simulates the same bandwidth on the transistors, and prints
both with their ratio (model_bandwidth, judged at tt) and every parameter. The model_rx row holds
the model's X resistance at tt to 200 ohm, 2% of Rx.

The noise is an estimate from .noise of the transistors. Each device's contribution is grouped
(the follower pair, the mirror, the buffer, the bias lines, Rx, Rz and the source) and referred
to where the group enters the model, where a white level with a 1/f corner is fitted. The ratio
of the fitted Rx and Rz noise to 4kT R shows that the poly resistors make their thermal noise.
The transfer over the input range and the noise spectrum to 100 MHz at every corner, from the
fitted model, are kept in *Linearity and noise of the model* (``make linearity``).

.. begin generated: model

=========================  ===========  ======================================================  ======  =======  ======  =======  =======
Figure                     Unit         Meaning                                                 tt      ss_cold  ss_hot  ff_hot   ff_cold
=========================  ===========  ======================================================  ======  =======  ======  =======  =======
bw_error_pct               %            model bandwidth against the transistors, \|ratio - 1\|  1.19    5.215    0.7513  2.692    2.044
f3db_transistors_mhz       MHz          bandwidth of the transistors in the same run, vy 0.3 V  38.16   49.29    29.78   28.01    45.97
f3db_model_mhz             MHz          bandwidth of the model, vy 0.3 V                        38.62   51.86    29.56   28.76    46.91
alpha                                   current gain from X to Z                                0.9956  0.9935   0.9948  0.9931   0.996
z_offset_na                nA           Z current at zero X current                             33.59   34.81    40.54   99.32    34.34
beta                                    voltage gain from Y to the open X port                  0.9942  0.993    0.992   0.9939   0.9945
f_beta_mhz                 MHz          pole of the voltage gain's doublet                      123.8   60.27    37.57   105.9    429.4
f_beta_zero_mhz            MHz          zero of the voltage gain's doublet                      114.1   71.9     36.57   95.48    254.8
f_beta2_mhz                MHz          far pole of the voltage gain                            523.9   477.6    384.6   469.6    429.4
offset_mv                  mV           offset of Vx at zero Vy and iX                          3.076   2.109    3.901   5        3.079
rx_ohm                     ohm          resistance seen into X at low frequency                 30.87   60.88    42.9    35.86    23.13
lx_uh                      uH           first inductive section of X                            10.25   12.48    0.5478  14.06    5.98
rp_ohm                     ohm          resistance across lx                                    2412    1286     2181    2874     1670
l2_uh                      uH           second inductive section of X                           0.7764  1.636    18.88   0.5283   0.8292
r2_ohm                     ohm          resistance across l2                                    975     3286     3640    1690     1159
cx_ff                      fF           capacitance across the X port                           189.4   307.1    211.7   193.6    182.1
gy_us                      uS           conductance seen into Y                                 0.3253  3.795    0.2608  0.1859   0.2679
cy_ff                      fF           capacitance at Y                                        128.1   84.02    130.4   128.4    126.1
ro_mohm                    Mohm         resistance seen into Z                                  29.89   27.88    32.76   15.46    25.94
co_ff                      fF           capacitance at Z                                        9.509   8.945    9.429   10.08    9.513
f_d2_mhz                   MHz          pole pair of the mirror's diode node                    76.7    133.9    59.2    59.58    95.56
q_d2                                    quality factor of that pole pair                        0.4829  0.4072   0.4936  0.4936   0.4668
f_zero_mhz                 MHz          right-half-plane zero of the current gain               183     108.5    135.3   167.5    239.3
buffer_gain                             buffer gain, Z to OUT                                   0.9881  0.9882   0.984   0.9799   0.9903
f_buffer_mhz               MHz          first pole of the buffer into 1 pF                      92.4    108.5    78.33   79.09    107.3
f_buffer2_mhz              MHz          second pole of the buffer                               3631    1e+07    3103    3891     3880
cgs_buffer_ff              fF           gate-source capacitance of the buffer's follower        191.4   161.6    197.7   216.5    187.6
rx_load_kohm               kohm         Rx                                                      9.998   10.98    11.95   9.103    8.364
rz_load_kohm               kohm         Rz                                                      4.999   5.491    5.976   4.552    4.182
transfer_error_pct         %            worst \|iZ/iX - 1\|, 5 to 50 uA                         0.3732  0.5851   0.4371  1.3      0.3281
follower_noise_nv          nV/sqrt(Hz)  noise of the follower pair, in series with X            13.07   10.66    17.95   15.88    9.833
mirror_noise_pa            pA/sqrt(Hz)  noise current of the mirror into Z                      3.205   2.911    3.257   3.529    3.233
buffer_noise_nv            nV/sqrt(Hz)  noise of the buffer, at its input                       6.118   4.938    7.793   7.805    4.941
bias_noise_nv              nV/sqrt(Hz)  noise of the bias lines, at OUT                         31.22   23.44    38.33   42.43    26.44
rx_noise_ratio                          Rx noise against 4kT Rx                                 0.9751  0.9252   0.9521  0.9754   0.9875
rz_noise_ratio                          Rz noise against 4kT/Rz                                 0.9963  0.9986   0.9941  0.9956   0.9978
noise_transistors_1mhz_nv  nV/sqrt(Hz)  noise at OUT at 1 MHz, transistors                      39.63   33.7     47.45   48.55    34.46
noise_model_1mhz_nv        nV/sqrt(Hz)  noise at OUT at 1 MHz, model                            39.88   33.15    48.09   49.76    34.31
noise_error_10mhz_pct      %            model noise against the transistors at 10 MHz           1.849   3.116    1.399   -0.3129  2.184
noise_transistors_uv       uV           noise at OUT from 1 kHz to 100 MHz, transistors         221.4   208.5    260.4   238.8    190.5
noise_model_uv             uV           noise at OUT from 1 kHz to 100 MHz, model               233.6   222.3    275.6   249.6    200.6
fit_error_pct              %            worst error of the port fits below 100 MHz              2.788   8.241    3.183   3.472    2.416
=========================  ===========  ======================================================  ======  =======  ======  =======  =======

From ``build/model-corners/model.txt``, the output of ``make model-corners``.

.. end generated: model

Layout
------

.. figure:: ccsense_core_layout.png

   The drawn core, from ``make layout-png``.

Open items
----------

Every row not yet met and every part not yet built stands in the pending list, which CI prints.

.. begin generated: pending

=================================  ==================================================================================================================================================================================================================================================================================
Item                               Best figure and reason
=================================  ==================================================================================================================================================================================================================================================================================
ccsense:spec:transfer_mismatch     8.2% at 3 sigma at tt (50 samples, extracted core; 7.3 to 9.6% over the corners in make mismatch) against 2%, out of reach after three recorded attempts; MP3/MP6 mismatch at the gm/I that the D2 pole needs, and 2% would take about 1000 um2 a PMOS with the D2 pole near 3 MHz
ccsense:spec:transfer_mismatch_50  3.76% at 3 sigma at tt (50 samples, extracted core; 3.2 to 4.9% over the corners in make mismatch) against 2%, out of reach after three recorded attempts; 1.6% needs PMOS units of L 3.2 um, which cut the bandwidth to 8.9 MHz at ss_hot
=================================  ==================================================================================================================================================================================================================================================================================

.. end generated: pending

Runs
----

Each figure above names its runs, which were made from the project root as follows.

.. begin generated: runs

The schematic runs (schematic of ccsense_bias, ccsense_buffer, ccsense_core)::

   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner tt --schematic -j 2 --out build/datasheet/schematic/tt
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner ss_cold --schematic -j 2 --out build/datasheet/schematic/ss_cold
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner ss_hot --schematic -j 2 --out build/datasheet/schematic/ss_hot
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner ff_hot --schematic -j 2 --out build/datasheet/schematic/ff_hot
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner ff_cold --schematic -j 2 --out build/datasheet/schematic/ff_cold

The extracted runs (schematic of ccsense_bias, ccsense_buffer; extracted layout of ccsense_core)::

   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner tt -j 2 --out build/datasheet/extracted/tt
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner ss_cold -j 2 --out build/datasheet/extracted/ss_cold
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner ss_hot -j 2 --out build/datasheet/extracted/ss_hot
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner ff_hot -j 2 --out build/datasheet/extracted/ff_hot
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm recovery overrange stability startup powerdown active xres supply noref --corner ff_cold -j 2 --out build/datasheet/extracted/ff_cold

The bandwidth sweep (schematic of ccsense_bias, ccsense_buffer; extracted layout of ccsense_core)::

   signoff sim signoff/ccsense.toml bandwidth --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at vy=0.05,0.075,0.1,0.15,0.2,0.3,0.4,0.5 -j 2 --out build/datasheet/bandwidth_vy

The junction run (extracted layout of ccsense_core)::

   signoff sim signoff/ccsense_core.toml junction --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2 --out build/datasheet/junction

The noise run (schematic of ccsense_bias, ccsense_buffer; extracted layout of ccsense_core)::

   signoff sim signoff/ccsense.toml model --corner tt -j 2 --out build/datasheet/model

.. end generated: runs
