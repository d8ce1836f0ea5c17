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
for 1 us, and both return it to 0.3 V. The recovery testbench then repeats its excursion and
returns Y to 0.05 V (see `Start from a light load`_). Below ground the Y compensation sinks current
out of Y, and above the range iZ rises past its full-scale value until the core saturates. Neither
leaves a state that outlasts the excursion.

.. begin generated: ratings

===============  ==============================  =============================================================================
Pin              Rating                          Basis
===============  ==============================  =============================================================================
VDD              1.7 to 1.9 V                    the specification's range, no stress beyond it simulated
EN               VSS to VDD                      1.8 V CMOS input
IREF             10 uA into the pin              8 and 12 uA not run
Y, above range   VDD through 1 kohm for 1 us     up to 124 uA into Y (ff_hot), iZ back within 1% in at most 49 ns (ss_hot)
Y, below ground  -0.3 V through 1 kohm for 1 us  up to 130 uA out of Y (ss_cold), iZ back within 1% in at most 147 ns (ss_hot)
===============  ==============================  =============================================================================

The Y rows come from the overrange and recovery testbenches, which return Y to 0.3 V after the excursion, in the extracted runs (`Runs`_).

.. end generated: ratings

Electrical characteristics
--------------------------

Each row of the specification is listed below with its limit. A row holds at every corner unless
its limit names a corner, and a stretch row gates nothing.

.. begin generated: rows

======================  ===================================================  ================================================================================================================================================================================================================================================================================================
Row                     Limit                                                Definition
======================  ===================================================  ================================================================================================================================================================================================================================================================================================
function                at most 0                                            checks missed by the whole macro in a transient from enable through a staircase on Y
function_tt             at most 0 at tt                                      checks missed by the whole macro in a transient from enable through a staircase on Y
transfer                at most 2 %                                          Z/X current transfer, worst \|iZ/iX - 1\| for X currents of 5 to 50 uA
transfer_fine           at most 0.5 %, stretch                               Z/X current transfer, worst \|iZ/iX - 1\| for X currents of 5 to 50 uA
bandwidth               at least 20 MHz                                      -3 dB bandwidth from the Y source to the buffer output with a 1 pF load, vy 0.3 V
offset                  at least -10, at most 10 mV                          X-to-Y offset, untrimmed, mean plus and minus 3 sigma of mismatch, vy 0.05, 0.5 V, 50 mismatch samples
transfer_mismatch       at least -2, at most 2 %                             Z/X current transfer error at 5 uA, mean plus and minus 3 sigma of mismatch, 50 mismatch samples
transfer_mismatch_50    at least -2, at most 2 %                             Z/X current transfer error at 50 uA, mean plus and minus 3 sigma of mismatch, 50 mismatch samples
wakeup                  at most 200 ns                                       from the enable edge until the Z current stays within 1% of its final value, vy 0.3 V
wakeup_rearm            at most 200 ns                                       from the enable edge that ends a 5 ns low pulse until the Z current stays within 1% of its final value, vy 0.3 V
wakeup_low              at most 200 ns                                       from the enable edge at the bottom of the Y range until the Z current stays within 1% of its final value, vy 0.05, 0.1 V
from_zero               at most 200 ns                                       from the step of the Y source that ends a rest of 1 us at 0 V after enable, until the Z current stays within 1% of its final value, vy 0.05, 0.3 V
enable_z                at least -0.3 V                                      lowest voltage of Z, the core's output node, from the enable edge to 1 us after it, with IREF present or arriving 10 or 500 ns after the edge, vy 0.05, 0.3 V
enable_z_device         at most 1.95 V                                       largest voltage between two terminals of any 1.8 V device on Z (MP6C, the buffer's follower and bootstrap cascode) from power-down through the enable edge, with IREF present or arriving 10 or 500 ns after it, within the 1.95 V to which the kit holds its 1.8 V models valid, vy 0.05, 0.3 V
recovery                at most 200 ns                                       from the edge that returns Y to 0.3 V after 1 us at -0.3 V until the Z current stays within 1% of its final value, vy 0.3 V
overrange               at most 200 ns                                       from the edge that returns the Y source to 0.3 V after 1 us at VDD until the Z current stays within 1% of its final value
stability               at most 1 dB                                         peaking of the responses from the Y source to X and to the buffer output, the start-up kick loop included at 0.01 V, vy 0.01, 0.05, 0.5 V
startup                 at most 10 mV                                        \|Vx - Vy\| after a slow supply ramp with EN high, so a conveyor left in its zero-current state fails, vy 0.05, 0.5 V
powerdown               at most 3 uA at ff_hot                               supply current with EN low, taken from a transient, bench reference current excluded, vy 0.5 V
active                  at most 0.6 mA at tt                                 supply current with EN high, taken from a transient, bench reference current excluded, vy 0.5 V
supply_rejection        at most -30 dB                                       gain from ripple at the VDD pin to OUT at 1 MHz, vy 0.3 V; -30 dB keeps 100 mV of ripple within 3.2 mV at OUT, under 1.5% of the 0.225 V span
xres                    at most 20 ohm, stretch                              small-signal resistance seen into X with Y held, worst over 5 to 50 uA
aid_off                 at most -150 mV at ss_hot                            gate-source voltage of the slew aid's follower MN32 at light load, mean plus 3 sigma of mismatch, vy 0, 0.01 V, 50 mismatch samples
noref                   at least -10, at most 10 mV                          VDD - OUT at the end of each plateau of a staircase on Y with IREF open and EN high, worst either way
noref_hold              at most 200 ns                                       from the enable edge with IREF open until OUT stays within 50 mV below VDD, within the wake-up row's 200 ns
model_bandwidth         at most 10 % at tt                                   \|model bandwidth / transistor bandwidth - 1\|, model fitted to block benches run at the same corner
model_rx                at most 200 ohm at tt                                X resistance of the fitted model at vy 0.3 V; 200 ohm is 2% of Rx, so the X voltage under load stays within the transfer row's 2%
transfer_trimmed        at most 2 % at tt, ss_cold, ss_hot, ff_hot, ff_cold  worst \|iZ/(kG iX) - 1\| from 5 to 50 uA at the corner with the trim code that the search found at 27 C and 1.8 V, default gain code, mean plus 3 sigma, 50 mismatch samples
transfer_trimmed_gain2  at most 2 % at tt                                    as transfer_trimmed, at kG 2, 50 mismatch samples
transfer_trimmed_fine   at most 0.5 % at tt, stretch                         as transfer_trimmed, against the stretch limit of 0.5%, 50 mismatch samples
trim_step               at most 0.3 % at tt                                  largest gap between neighbouring values of k over all 512 trim codes at 5 uA, in % of k at the mid code, every sample, 50 mismatch samples
trim_range_low          at most -10 % at tt                                  k at the lowest trim code against k at the mid code, at 5 uA, every sample, 50 mismatch samples
trim_range_high         at least 10 % at tt                                  k at the highest trim code against k at the mid code, at 5 uA, every sample, 50 mismatch samples
gain                    at most 2 %                                          worst \|iZ/(kG iX) - 1\| from 5 to 50 uA at each gain code, kG = (code + 1)/2, with the mid trim code
y_current               at most 5 %                                          largest \|iY\|/iX from 5 to 50 uA at each gain code; 5% through the 1 kohm source is 0.6% of gain
bandwidth_gain          at least 20 MHz                                      -3 dB bandwidth from the Y source to the buffer output with a 1 pF load at each gain code, vy 0.3 V
gain_step               at most 200 ns                                       from the edge of the gain code until iZ stays within 1% of its new value; steps kG 0.5 to 2, 2 to 0.5 and 1 to 2, each with Y leaving a 1 us rest at 0 V for 0.05 or 0.3 V at the same edge, or held at 0.05 V
======================  ===================================================  ================================================================================================================================================================================================================================================================================================

.. end generated: rows

The figures at each corner follow, from the schematic and from the extracted core side by side. A
figure marked "missed" lies outside its limit at a corner where the row is judged. The model
column holds the macromodel's figure where the model gives one.

.. begin generated: electrical

**tt** (1.8 V, 27 C), from the schematic and extracted runs at tt (`Runs`_)

======================  ===================================================  ============  ============  =====
Row                     Limit                                                Schematic     Extracted     Model
======================  ===================================================  ============  ============  =====
function                at most 0                                            0             0
function_tt             at most 0 at tt                                      0             0
transfer                at most 2 %                                          0.475         0.475
transfer_fine           at most 0.5 %, stretch                               0.475         0.475
bandwidth               at least 20 MHz                                      43.6          43.6          42.9
offset                  at least -10, at most 10 mV                          not run       not run
transfer_mismatch       at least -2, at most 2 %                             not run       not run
transfer_mismatch_50    at least -2, at most 2 %                             not run       not run
wakeup                  at most 200 ns                                       64.2          74
wakeup_rearm            at most 200 ns                                       58.5          65.4
wakeup_low              at most 200 ns                                       121           90.5
from_zero               at most 200 ns                                       112           84.2
enable_z                at least -0.3 V                                      -0.145        -0.144
enable_z_device         at most 1.95 V                                       1.83          1.82
recovery                at most 200 ns                                       82.2          119
overrange               at most 200 ns                                       37.8          38.2
stability               at most 1 dB                                         0             0
startup                 at most 10 mV                                        2.97          2.97
powerdown               at most 3 uA at ff_hot                               0.0012        0.0012
active                  at most 0.6 mA at tt                                 0.337         0.337
supply_rejection        at most -30 dB                                       -38.8         -39.4
xres                    at most 20 ohm, stretch                              224 (missed)  224 (missed)
aid_off                 at most -150 mV at ss_hot                            not run       not run
noref                   at least -10, at most 10 mV                          -0.000861     -0.000718
noref_hold              at most 200 ns                                       94.7          93.4
model_bandwidth         at most 10 % at tt                                   model only    model only    1.56
model_rx                at most 200 ohm at tt                                model only    model only    30.8
transfer_trimmed        at most 2 % at tt, ss_cold, ss_hot, ff_hot, ff_cold  not run       not run
transfer_trimmed_gain2  at most 2 % at tt                                    not run       not run
transfer_trimmed_fine   at most 0.5 % at tt, stretch                         not run       not run
trim_step               at most 0.3 % at tt                                  not run       not run
trim_range_low          at most -10 % at tt                                  not run       not run
trim_range_high         at least 10 % at tt                                  not run       not run
gain                    at most 2 %                                          not run       not run
y_current               at most 5 %                                          not run       not run
bandwidth_gain          at least 20 MHz                                      not run       not run
gain_step               at most 200 ns                                       not run       not run
======================  ===================================================  ============  ============  =====

**ss_cold** (1.7 V, -40 C), from the schematic and extracted runs at ss_cold (`Runs`_)

======================  ===================================================  ==============  ==============  =====
Row                     Limit                                                Schematic       Extracted       Model
======================  ===================================================  ==============  ==============  =====
function                at most 0                                            0               0
function_tt             at most 0 at tt                                      0               0
transfer                at most 2 %                                          0.528           0.528
transfer_fine           at most 0.5 %, stretch                               0.528 (missed)  0.528 (missed)
bandwidth               at least 20 MHz                                      63.3            64.6            69.7
offset                  at least -10, at most 10 mV                          not run         not run
transfer_mismatch       at least -2, at most 2 %                             not run         not run
transfer_mismatch_50    at least -2, at most 2 %                             not run         not run
wakeup                  at most 200 ns                                       84.2            95.5
wakeup_rearm            at most 200 ns                                       79.6            81
wakeup_low              at most 200 ns                                       130             174
from_zero               at most 200 ns                                       80.8            123
enable_z                at least -0.3 V                                      -0.1            -0.1
enable_z_device         at most 1.95 V                                       1.7             1.7
recovery                at most 200 ns                                       76.2            115
overrange               at most 200 ns                                       23.2            19.8
stability               at most 1 dB                                         0.00711         0.000591
startup                 at most 10 mV                                        4.23            4.23
powerdown               at most 3 uA at ff_hot                               0.000213        0.000213
active                  at most 0.6 mA at tt                                 0.307           0.307
supply_rejection        at most -30 dB                                       -35.1           -35.6
xres                    at most 20 ohm, stretch                              141 (missed)    141 (missed)
aid_off                 at most -150 mV at ss_hot                            not run         not run
noref                   at least -10, at most 10 mV                          -0.00132        -0.000801
noref_hold              at most 200 ns                                       112             112
model_bandwidth         at most 10 % at tt                                   model only      model only      7.88
model_rx                at most 200 ohm at tt                                model only      model only      60.6
transfer_trimmed        at most 2 % at tt, ss_cold, ss_hot, ff_hot, ff_cold  not run         not run
transfer_trimmed_gain2  at most 2 % at tt                                    not run         not run
transfer_trimmed_fine   at most 0.5 % at tt, stretch                         not run         not run
trim_step               at most 0.3 % at tt                                  not run         not run
trim_range_low          at most -10 % at tt                                  not run         not run
trim_range_high         at least 10 % at tt                                  not run         not run
gain                    at most 2 %                                          not run         not run
y_current               at most 5 %                                          not run         not run
bandwidth_gain          at least 20 MHz                                      not run         not run
gain_step               at most 200 ns                                       not run         not run
======================  ===================================================  ==============  ==============  =====

**ss_hot** (1.7 V, 125 C), from the schematic and extracted runs at ss_hot (`Runs`_)

======================  ===================================================  ============  ============  =====
Row                     Limit                                                Schematic     Extracted     Model
======================  ===================================================  ============  ============  =====
function                at most 0                                            0             0
function_tt             at most 0 at tt                                      0             0
transfer                at most 2 %                                          0.404         0.402
transfer_fine           at most 0.5 %, stretch                               0.404         0.402
bandwidth               at least 20 MHz                                      34.5          33.9          32.5
offset                  at least -10, at most 10 mV                          not run       not run
transfer_mismatch       at least -2, at most 2 %                             not run       not run
transfer_mismatch_50    at least -2, at most 2 %                             not run       not run
wakeup                  at most 200 ns                                       76            87.7
wakeup_rearm            at most 200 ns                                       61.6          72.1
wakeup_low              at most 200 ns                                       158           122
from_zero               at most 200 ns                                       150           118
enable_z                at least -0.3 V                                      -0.101        -0.1
enable_z_device         at most 1.95 V                                       1.72          1.72
recovery                at most 200 ns                                       109           147
overrange               at most 200 ns                                       47.2          48.8
stability               at most 1 dB                                         0             0
startup                 at most 10 mV                                        3.5           3.5
powerdown               at most 3 uA at ff_hot                               0.0441        0.044
active                  at most 0.6 mA at tt                                 0.301         0.301
supply_rejection        at most -30 dB                                       -37           -37.6
xres                    at most 20 ohm, stretch                              235 (missed)  235 (missed)
aid_off                 at most -150 mV at ss_hot                            not run       not run
noref                   at least -10, at most 10 mV                          0.00387       0.00385
noref_hold              at most 200 ns                                       144           147
model_bandwidth         at most 10 % at tt                                   model only    model only    4.26
model_rx                at most 200 ohm at tt                                model only    model only    42.8
transfer_trimmed        at most 2 % at tt, ss_cold, ss_hot, ff_hot, ff_cold  not run       not run
transfer_trimmed_gain2  at most 2 % at tt                                    not run       not run
transfer_trimmed_fine   at most 0.5 % at tt, stretch                         not run       not run
trim_step               at most 0.3 % at tt                                  not run       not run
trim_range_low          at most -10 % at tt                                  not run       not run
trim_range_high         at least 10 % at tt                                  not run       not run
gain                    at most 2 %                                          not run       not run
y_current               at most 5 %                                          not run       not run
bandwidth_gain          at least 20 MHz                                      not run       not run
gain_step               at most 200 ns                                       not run       not run
======================  ===================================================  ============  ============  =====

**ff_hot** (1.9 V, 125 C), from the schematic and extracted runs at ff_hot (`Runs`_)

======================  ===================================================  ==============  ==============  =====
Row                     Limit                                                Schematic       Extracted       Model
======================  ===================================================  ==============  ==============  =====
function                at most 0                                            0               0
function_tt             at most 0 at tt                                      0               0
transfer                at most 2 %                                          0.844           0.843
transfer_fine           at most 0.5 %, stretch                               0.844 (missed)  0.843 (missed)
bandwidth               at least 20 MHz                                      31              32.1            32.9
offset                  at least -10, at most 10 mV                          not run         not run
transfer_mismatch       at least -2, at most 2 %                             not run         not run
transfer_mismatch_50    at least -2, at most 2 %                             not run         not run
wakeup                  at most 200 ns                                       43.3            64.8
wakeup_rearm            at most 200 ns                                       48.7            55.2
wakeup_low              at most 200 ns                                       152             144
from_zero               at most 200 ns                                       160             155
enable_z                at least -0.3 V                                      -0.17           -0.169
enable_z_device         at most 1.95 V                                       1.92            1.92
recovery                at most 200 ns                                       89.2            124
overrange               at most 200 ns                                       42.2            42.8
stability               at most 1 dB                                         0               0
startup                 at most 10 mV                                        5.07            5.07
powerdown               at most 3 uA at ff_hot                               1.15            1.15
active                  at most 0.6 mA at tt                                 0.366           0.366
supply_rejection        at most -30 dB                                       -37.5           -37.9
xres                    at most 20 ohm, stretch                              297 (missed)    297 (missed)
aid_off                 at most -150 mV at ss_hot                            not run         not run
noref                   at least -10, at most 10 mV                          0.00616         0.00606
noref_hold              at most 200 ns                                       115             130
model_bandwidth         at most 10 % at tt                                   model only      model only      2.64
model_rx                at most 200 ohm at tt                                model only      model only      35.9
transfer_trimmed        at most 2 % at tt, ss_cold, ss_hot, ff_hot, ff_cold  not run         not run
transfer_trimmed_gain2  at most 2 % at tt                                    not run         not run
transfer_trimmed_fine   at most 0.5 % at tt, stretch                         not run         not run
trim_step               at most 0.3 % at tt                                  not run         not run
trim_range_low          at most -10 % at tt                                  not run         not run
trim_range_high         at least 10 % at tt                                  not run         not run
gain                    at most 2 %                                          not run         not run
y_current               at most 5 %                                          not run         not run
bandwidth_gain          at least 20 MHz                                      not run         not run
gain_step               at most 200 ns                                       not run         not run
======================  ===================================================  ==============  ==============  =====

**ff_cold** (1.9 V, -40 C), from the schematic and extracted runs at ff_cold (`Runs`_)

======================  ===================================================  ==============  ==============  =====
Row                     Limit                                                Schematic       Extracted       Model
======================  ===================================================  ==============  ==============  =====
function                at most 0                                            0               0
function_tt             at most 0 at tt                                      0               0
transfer                at most 2 %                                          0.559           0.559
transfer_fine           at most 0.5 %, stretch                               0.559 (missed)  0.559 (missed)
bandwidth               at least 20 MHz                                      51.8            52.7            52.6
offset                  at least -10, at most 10 mV                          not run         not run
transfer_mismatch       at least -2, at most 2 %                             not run         not run
transfer_mismatch_50    at least -2, at most 2 %                             not run         not run
wakeup                  at most 200 ns                                       54.1            61.7
wakeup_rearm            at most 200 ns                                       46.5            57.8
wakeup_low              at most 200 ns                                       98.1            77.2
from_zero               at most 200 ns                                       83.8            62.2
enable_z                at least -0.3 V                                      -0.181          -0.181
enable_z_device         at most 1.95 V                                       1.92            1.91
recovery                at most 200 ns                                       64.8            99.2
overrange               at most 200 ns                                       30.8            30.8
stability               at most 1 dB                                         0               0
startup                 at most 10 mV                                        2.95            2.95
powerdown               at most 3 uA at ff_hot                               0.000293        0.000293
active                  at most 0.6 mA at tt                                 0.38            0.38
supply_rejection        at most -30 dB                                       -39.7           -40.2
xres                    at most 20 ohm, stretch                              337 (missed)    337 (missed)
aid_off                 at most -150 mV at ss_hot                            not run         not run
noref                   at least -10, at most 10 mV                          -0.00165        -0.00035
noref_hold              at most 200 ns                                       67.3            66.6
model_bandwidth         at most 10 % at tt                                   model only      model only      0.137
model_rx                at most 200 ohm at tt                                model only      model only      23.1
transfer_trimmed        at most 2 % at tt, ss_cold, ss_hot, ff_hot, ff_cold  not run         not run
transfer_trimmed_gain2  at most 2 % at tt                                    not run         not run
transfer_trimmed_fine   at most 0.5 % at tt, stretch                         not run         not run
trim_step               at most 0.3 % at tt                                  not run         not run
trim_range_low          at most -10 % at tt                                  not run         not run
trim_range_high         at least 10 % at tt                                  not run         not run
gain                    at most 2 %                                          not run         not run
y_current               at most 5 %                                          not run         not run
bandwidth_gain          at least 20 MHz                                      not run         not run
gain_step               at most 200 ns                                       not run         not run
======================  ===================================================  ==============  ==============  =====

offset, transfer_mismatch and transfer_mismatch_50 are not run here, because they are 50-sample mismatch rows, whose figures at every corner are kept in *Corner crossings and mismatch*, section Mismatch (``make mismatch``). aid_off is not run here, because it is a 50-sample mismatch row at ss_hot, which ``signoff run`` judges. transfer_trimmed, transfer_trimmed_gain2, transfer_trimmed_fine, trim_step, trim_range_low and trim_range_high are not run here, because they are 50-sample mismatch rows of the trim, which ``signoff run`` judges. gain, y_current, bandwidth_gain and gain_step are not run here, because they are judged at every gain code by ``signoff run``, and this datasheet shows the default gain code. The model column comes from ``build/model-corners/model.txt`` (``make model-corners``).

.. end generated: electrical

The testbenches print further figures beside their rows.

.. begin generated: beside

===========================================================  =========  =======  ========  =======  ========  =======
Figure                                                       Netlist    tt       ss_cold   ss_hot   ff_hot    ff_cold
===========================================================  =========  =======  ========  =======  ========  =======
bandwidth at vy 0.1 V (MHz)                                  extracted  18.4     24        12.4     12.8      25.1
bandwidth at vy 0.1 V (MHz)                                  schematic  18.4     25.4      12.4     12.4      25.1
bandwidth at vy 0.05 V (MHz)                                 extracted  8.51     11.4      5.34     5.97      12.6
bandwidth at vy 0.05 V (MHz)                                 schematic  8.6      11.9      5.39     5.99      12.7
iZ overshoot after Y returns from -0.3 to 0.3 V (%)          extracted  30.9     37.9      15.7     2.07e-05  36.8
iZ overshoot after Y returns from -0.3 to 0.3 V (%)          schematic  23.1     37.8      9.53     2.15e-05  28.9
Y current while Y is held at -0.3 V, into the pin (uA)       extracted  -118     -130      -108     -112      -126
Y current while Y is held at -0.3 V, into the pin (uA)       schematic  -115     -128      -106     -111      -123
iZ settling after Y returns from -0.3 to 0.05 V (ns)         extracted  280      270       357      315       234
iZ settling after Y returns from -0.3 to 0.05 V (ns)         schematic  234      194       307      282       192
iZ overshoot after Y returns from -0.3 to 0.05 V (%)         extracted  15.8     28.1      6        6.32e-06  20.2
iZ overshoot after Y returns from -0.3 to 0.05 V (%)         schematic  7.35     26.3      0.0353   7.14e-06  15.6
iZ below final 50 ns after Y steps from 0 to 0.05 V (%)      extracted  32.2     22.1      44.2     43.3      12.2
iZ below final 50 ns after Y steps from 0 to 0.05 V (%)      schematic  22.1     9.62      37.2     36.8      7.67
iZ below final 50 ns after Y steps from 0 to 0.3 V (%)       extracted  2.44     1.36      -13.5    0.118     0.953
iZ below final 50 ns after Y steps from 0 to 0.3 V (%)       schematic  1.94     0.996     3.65     3.93      0.423
time of the lowest Z after the EN edge, vy 0.05 V (ns)       extracted  6.15     9.98      7.39     4.39      4.87
time of the lowest Z after the EN edge, vy 0.05 V (ns)       schematic  4.37     8.38      5.19     5         4.48
lowest Z, IREF 10 ns after the EN edge, vy 0.05 V (V)        extracted  -0.0163  -0.00931  -0.0129  -0.00918  -0.0186
lowest Z, IREF 10 ns after the EN edge, vy 0.05 V (V)        schematic  -0.0135  -0.0124   -0.0131  -0.00852  -0.112
lowest Z, IREF 500 ns after the EN edge, vy 0.05 V (V)       extracted  -0.144   -0.1      -0.1     -0.169    -0.181
lowest Z, IREF 500 ns after the EN edge, vy 0.05 V (V)       schematic  -0.145   -0.1      -0.101   -0.17     -0.181
largest source-drain voltage of MP6C, vy 0.05 V (V)          extracted  1.81     1.7       1.71     1.91      1.91
largest source-drain voltage of MP6C, vy 0.05 V (V)          schematic  1.82     1.7       1.72     1.91      1.92
largest gate-drain voltage of MP6C, vy 0.05 V (V)            extracted  1.82     1.7       1.72     1.92      1.91
largest gate-drain voltage of MP6C, vy 0.05 V (V)            schematic  1.83     1.7       1.72     1.92      1.92
largest voltage across the buffer's follower, vy 0.3 V (V)   extracted  0.761    0.923     0.715    0.584     0.784
largest voltage across the buffer's follower, vy 0.3 V (V)   schematic  0.755    0.919     0.706    0.571     0.764
largest voltage across the follower's cascode, vy 0.3 V (V)  extracted  0.605    0.807     0.551    0.396     0.621
largest voltage across the follower's cascode, vy 0.3 V (V)  schematic  0.609    0.808     0.544    0.392     0.626
OUT/VDD at 1 MHz (dB)                                        extracted  -39.4    -35.6     -37.6    -37.9     -40.2
OUT/VDD at 1 MHz (dB)                                        schematic  -38.8    -35.1     -37      -37.5     -39.7
OUT/VDD at 10 MHz (dB)                                       extracted  -33.2    -24.9     -30.1    -32.7     -35.7
OUT/VDD at 10 MHz (dB)                                       schematic  -28.9    -23.3     -27.5    -28.9     -30.1
Z/VDD at 1 MHz (dB)                                          extracted  -51.6    -44.1     -52      -51.1     -51.4
Z/VDD at 1 MHz (dB)                                          schematic  -50      -42.6     -49.5    -49.7     -50.5
Z/VDD at 10 MHz (dB)                                         extracted  -33.5    -26.7     -30.1    -35.2     -37.2
Z/VDD at 10 MHz (dB)                                         schematic  -34.7    -26.3     -32.2    -36.2     -37.4
===========================================================  =========  =======  ========  =======  ========  =======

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
1        0             0.692  0.868    0.640   0.480   0.703
2        0.05          0.711  0.886    0.657   0.498   0.723
3        0.1           0.735  0.911    0.681   0.522   0.747
4        0.2           0.784  0.960    0.729   0.569   0.796
5        0.3           0.833  1.008    0.778   0.618   0.845
6        0.5           0.930  1.105    0.875   0.714   0.943
7        0.05          0.711  0.886    0.657   0.498   0.723
8        0             0.692  0.868    0.640   0.480   0.703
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
0.05    8.51      11.4           5.34          5.97          12.6
0.075   13.6      18.1           8.85          9.44          19.2
0.1     18.4      24             12.4          12.8          25.1
0.15    26.6      34.1           19.1          18.9          34.5
0.2     33.3      43.4           24.8          24            41.7
0.3     43.6      64.6           33.9          32.1          52.7
0.4     54.4      74.7           42.7          38.3          63.6
0.5     66.7      76.9           53            43.3          77.1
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
supply current with EN low (uA)           extracted  0.0012    0.000213  0.044    1.15     0.000293
supply current with EN low (uA)           schematic  0.0012    0.000213  0.0441   1.15     0.000293
Y current with EN low, into the pin (uA)  extracted  1.13e-05  4.51e-06  0.00117  0.00201  4.55e-06
Y current with EN low, into the pin (uA)  schematic  1.13e-05  4.51e-06  0.00117  0.00201  4.55e-06
========================================  =========  ========  ========  =======  =======  ========

From the extracted runs and the schematic runs (`Runs`_).

Magic extracts the wells of the drawn core as capacitance only, so the power-down current above holds no well junction leakage. The junction testbench of the core estimates it from the kit's diodes at the drawn areas, with the core alone in power-down and Y at 0.5 V.

=========================  =======  =======  ======  ======  =======
Current                    tt       ss_cold  ss_hot  ff_hot  ff_cold
=========================  =======  =======  ======  ======  =======
core devices (nA)          0.84     0.128    35.2    891     0.172
p-well junction (nA)       0.00416  0.00413  0.516   0.368   0.00305
deep n-well junction (nA)  0.00182  0.0017   0.713   0.713   0.0019
=========================  =======  =======  ======  ======  =======

From the junction run (`Runs`_).

.. end generated: powerdown

Wake-up
-------

A one-shot on the rising edge of EN acts for about 40 ns. It injects at least 20 uA into the
followers' gate node, which starts the core from its zero-current state, and sinks 5 uA more from
PB, which settles PB and the reference detector within the lift's wait (`IREF absent`_). It also
ties the cascode bias VCP to the gate of the replica's sink, so VCP reaches its working level
without waiting for iX, which is only a few uA at the bottom of the input range.

The wakeup row runs from the EN edge until iZ stays within 1% of its final value with 0.3 V on Y,
wakeup_low repeats it at 0.05 and 0.1 V, and wakeup_rearm repeats it at 0.3 V after a 5 ns low
pulse on EN. The plot shows the three levels of Y side by side, and the times at every corner are
given in `Start from a light load`_.

.. begin generated: wakeup

.. figure:: wakeup.png

   Z current after the rising edge of EN (top), its distance from the final value with the 1% band (middle), and OUT (bottom), at vy 0.05, 0.1 and 0.3 V from left to right. Dotted lines mark each corner's settling time, the dashed line the 200 ns limit. From the extracted runs (`Runs`_).

.. end generated: wakeup

Start from a light load
-----------------------

A peak-current loop samples the replica only while the switch is on, so Y falls to near 0 V in
every off-time and each on-time starts the conveyor from little or no current. While Y rests at
0 V the proportional kick holds the core at a small current of its own (near 1.5 uA at tt), so a
step of Y starts from there rather than from zero. The from_zero testbench enables the macro with the Y source at 0 V, holds it there for
1 us and then steps it in 5 ns to 0.05 or 0.3 V. The recovery testbench ends with a second
excursion to -0.3 V that returns Y to 0.05 V, the bottom of the range. No row judges that return.

The table gives the wake-up at the three levels of Y, the settling of iZ after the step from rest,
how far iZ still lies below its final value 50 ns after that step, the return from below ground to
0.05 V, and the lowest voltage on Z during enable. All times run until iZ stays within 1% of its
final value. A negative figure in the rows of iZ below final means that iZ lies above its final
value.

.. begin generated: start

=================================================  ===============  ======  =======  ======  ======  =======
Figure                                             Limit            tt      ss_cold  ss_hot  ff_hot  ff_cold
=================================================  ===============  ======  =======  ======  ======  =======
wake-up from the EN edge, vy 0.05 V (ns)           at most 200 ns   86.5    174      122     144     77.2
wake-up from the EN edge, vy 0.1 V (ns)            at most 200 ns   90.5    119      112     55.8    73.7
wake-up from the EN edge, vy 0.3 V (ns)            at most 200 ns   74      95.5     87.7    64.8    61.7
step from 1 us at 0 V to 0.05 V (ns)               at most 200 ns   84.2    123      118     155     62.2
step from 1 us at 0 V to 0.3 V (ns)                at most 200 ns   63.8    56.2     82.8    70.8    49.8
iZ below final 50 ns after the step to 0.05 V (%)                   32.2    22.1     44.2    43.3    12.2
iZ below final 50 ns after the step to 0.3 V (%)                    2.44    1.36     -13.5   0.118   0.953
return from -0.3 V to 0.05 V (ns)                                   280     270      357     315     234
lowest Z during enable, IREF present or late (V)   at least -0.3 V  -0.144  -0.1     -0.1    -0.169  -0.181
=================================================  ===============  ======  =======  ======  ======  =======

From the extracted runs (`Runs`_).

.. end generated: start

IREF absent
-----------

Without IREF, PB carries no current and the buffer has none. The one-shot never ends either,
since its timer runs on a copy of IREF, so VCP stays tied to the replica's sink. The core still
follows Y over most of the range, but at ss_cold it stays near zero current at 0.05 V, and with Y
at 0 V the supply draws 0.6 uA (ss_cold) to 68 uA (ff_hot) through the replica, in runs of the
noref testbench on the extracted core. A detector in the buffer compares a half-unit copy of the PB current with a weak sink of
long NMOS devices. With the reference missing it opens the return of the follower's bootstrap
and lifts OUT to VDD through a PMOS pair, one device on the detector and the other on a delayed
copy of the enable. A reading above every valid one ends each on-time at the comparator, which is
the safe reading in a peak-current loop. Holding OUT at VSS, as in power-down, would read zero
current and leave the switch on.

The noref testbench runs the macro with IREF open and EN high through a staircase on Y. Its rows
hold OUT within 10 mV of VDD on every plateau (noref) and require it there within 200 ns of the EN
edge (noref_hold). Both are met at every corner (`Electrical characteristics`_). The detector
loads only PB, never IREF. The lift of OUT waits 40 to 85 ns after the EN edge on a ramp of its
own, by when the one-shot has settled PB and the detector, so it does not act at a normal enable.
With IREF open, OUT reaches VDD once that wait has passed, which sets the noref_hold figures. When
IREF arrives after the wait, the follower's return closes over about 30 ns rather than at once,
so OUT falls back without pulling Z far below ground. The enable_z rows hold Z above -0.3 V with
IREF arriving 10 or 500 ns after the EN edge. OUT is valid only once the wake-up time has
passed.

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

=========================  ===========  ======================================================  ======  =======  ======  ======  =======
Figure                     Unit         Meaning                                                 tt      ss_cold  ss_hot  ff_hot  ff_cold
=========================  ===========  ======================================================  ======  =======  ======  ======  =======
bw_error_pct               %            model bandwidth against the transistors, \|ratio - 1\|  1.558   7.879    4.255   2.64    0.1369
f3db_transistors_mhz       MHz          bandwidth of the transistors in the same run, vy 0.3 V  43.58   64.6     33.92   32.08   52.67
f3db_model_mhz             MHz          bandwidth of the model, vy 0.3 V                        42.9    69.69    32.48   32.93   52.6
alpha                                   current gain from X to Z                                0.9969  0.9962   0.9959  0.9933  0.9973
z_offset_na                nA           Z current at zero X current                             55.98   78.43    60.13   102.8   57.34
beta                                    voltage gain from Y to the open X port                  0.9942  0.993    0.992   0.9939  0.9945
f_beta_mhz                 MHz          pole of the voltage gain's doublet                      117.1   70.12    37.19   99.87   418.2
f_beta_zero_mhz            MHz          zero of the voltage gain's doublet                      108.3   87.03    36.2    90.62   248.3
f_beta2_mhz                MHz          far pole of the voltage gain                            515     486      374.9   463.6   418.2
offset_mv                  mV           offset of Vx at zero Vy and iX                          3.089   2.122    3.913   4.978   3.092
rx_ohm                     ohm          resistance seen into X at low frequency                 30.77   60.6     42.8    35.85   23.11
lx_uh                      uH           first inductive section of X                            9.987   11.89    0.7253  13.7    5.79
rp_ohm                     ohm          resistance across lx                                    2490    1154     5415    2805    1719
l2_uh                      uH           second inductive section of X                           0.6656  1.997    18.22   0.6762  0.7938
r2_ohm                     ohm          resistance across l2                                    1220    2586     3587    2373    1024
cx_ff                      fF           capacitance across the X port                           200.2   291.3    227     206.6   177.9
gy_us                      uS           conductance seen into Y                                 0.3123  3.751    0.251   0.1899  0.2607
cy_ff                      fF           capacitance at Y                                        125.6   105      127     119     127.3
ro_mohm                    Mohm         resistance seen into Z                                  29.86   27.96    32.46   14.89   25.97
co_ff                      fF           capacitance at Z                                        61.33   62.57    62.44   58.9    59.18
f_d2_mhz                   MHz          pole pair of the mirror's diode node                    61.7    111.5    46.84   46.51   76.21
q_d2                                    quality factor of that pole pair                        0.6029  0.4884   0.6147  0.6375  0.5938
f_zero_mhz                 MHz          right-half-plane zero of the current gain               182.8   72.41    140.4   187     245.4
buffer_gain                             buffer gain, Z to OUT                                   0.9881  0.9882   0.9839  0.9798  0.9903
f_buffer_mhz               MHz          first pole of the buffer into 1 pF                      92.47   107.9    78.39   79.17   107.3
f_buffer2_mhz              MHz          second pole of the buffer                               4176    1e+07    3598    4636    4438
cgs_buffer_ff              fF           gate-source capacitance of the buffer's follower        191.5   161.9    197.8   216.6   187.7
rx_load_kohm               kohm         Rx                                                      9.998   10.98    11.95   9.103   8.364
rz_load_kohm               kohm         Rz                                                      4.999   5.491    5.976   4.552   4.182
transfer_error_pct         %            worst \|iZ/iX - 1\|, 5 to 50 uA                         0.8062  1.191    0.7969  1.381   0.8732
follower_noise_nv          nV/sqrt(Hz)  noise of the follower pair, in series with X            12.97   10.26    17.72   15.72   9.783
mirror_noise_pa            pA/sqrt(Hz)  noise current of the mirror into Z                      3.629   3.252    3.663   3.907   3.647
buffer_noise_nv            nV/sqrt(Hz)  noise of the buffer, at its input                       6.115   4.939    7.773   7.801   4.946
bias_noise_nv              nV/sqrt(Hz)  noise of the bias lines, at OUT                         31.25   23.53    38.41   42.43   26.45
rx_noise_ratio                          Rx noise against 4kT Rx                                 0.9643  0.8661   0.933   0.9622  0.9812
rz_noise_ratio                          Rz noise against 4kT/Rz                                 0.9961  0.9983   0.9941  0.9956  0.9976
noise_transistors_1mhz_nv  nV/sqrt(Hz)  noise at OUT at 1 MHz, transistors                      40.26   34.83    48.25   48.87   34.9
noise_model_1mhz_nv        nV/sqrt(Hz)  noise at OUT at 1 MHz, model                            40.77   34.1     49.12   50.28   35.02
noise_error_10mhz_pct      %            model noise against the transistors at 10 MHz           3.073   2.536    2.045   0.8392  3.684
noise_transistors_uv       uV           noise at OUT from 1 kHz to 100 MHz, transistors         236     214.5    272.6   249     204.3
noise_model_uv             uV           noise at OUT from 1 kHz to 100 MHz, model               242.6   231      281.8   254.9   209.7
fit_error_pct              %            worst error of the port fits below 100 MHz              3.213   8.008    6.559   5.4     2.418
=========================  ===========  ======================================================  ======  =======  ======  ======  =======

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

=================================  =================================================================================================================================================================================================================================================================================================================================================================================================================================================================
Item                               Best figure and reason
=================================  =================================================================================================================================================================================================================================================================================================================================================================================================================================================================
ccsense:spec:transfer_mismatch     8.1% at 3 sigma at tt (50 samples, extracted core) against 2%, untrimmed, out of reach after three recorded attempts; MP3/MP6 mismatch at the gm/I that the D2 pole needs, 2% would take about 1000 um2 a PMOS with the D2 pole near 3 MHz, and the bank is pfet_01v8_lvt (13.9 mV um) because pfet_01v8 (5.9 mV um) would put D2 at 0.32 V at 60 uA and ss_cold, under the 0.55 V of X; the back-gate trim closes this spread, as the transfer_trimmed row shows
ccsense:spec:transfer_mismatch_50  3.3% at 3 sigma at tt (50 samples, extracted core) against 2%, untrimmed, out of reach after three recorded attempts; 1.6% needs PMOS units of L 3.2 um, which cut the bandwidth to 8.9 MHz at ss_hot, and pfet_01v8 would put D2 under X at ss_cold; the back-gate trim closes this spread, as the transfer_trimmed row shows
=================================  =================================================================================================================================================================================================================================================================================================================================================================================================================================================================

.. end generated: pending

Runs
----

Each figure above names its runs, which were made from the project root as follows.

.. begin generated: runs

The schematic runs (schematic of ccsense_bias, ccsense_buffer, ccsense_core)::

   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner tt --schematic -j 2 --out build/datasheet/schematic/tt
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner ss_cold --schematic -j 2 --out build/datasheet/schematic/ss_cold
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner ss_hot --schematic -j 2 --out build/datasheet/schematic/ss_hot
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner ff_hot --schematic -j 2 --out build/datasheet/schematic/ff_hot
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner ff_cold --schematic -j 2 --out build/datasheet/schematic/ff_cold

The extracted runs (schematic of ccsense_bias, ccsense_buffer; extracted layout of ccsense_core)::

   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner tt -j 2 --out build/datasheet/extracted/tt
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner ss_cold -j 2 --out build/datasheet/extracted/ss_cold
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner ss_hot -j 2 --out build/datasheet/extracted/ss_hot
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner ff_hot -j 2 --out build/datasheet/extracted/ff_hot
   signoff sim signoff/ccsense.toml function transfer bandwidth wakeup wakeup_rearm from_zero enable_z recovery overrange stability startup powerdown active xres supply noref --corner ff_cold -j 2 --out build/datasheet/extracted/ff_cold

The bandwidth sweep (schematic of ccsense_bias, ccsense_buffer; extracted layout of ccsense_core)::

   signoff sim signoff/ccsense.toml bandwidth --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at vy=0.05,0.075,0.1,0.15,0.2,0.3,0.4,0.5 -j 2 --out build/datasheet/bandwidth_vy

The junction run (extracted layout of ccsense_core)::

   signoff sim signoff/ccsense_core.toml junction --corner tt,ss_cold,ss_hot,ff_hot,ff_cold -j 2 --out build/datasheet/junction

The noise run (schematic of ccsense_bias, ccsense_buffer; extracted layout of ccsense_core)::

   signoff sim signoff/ccsense.toml model --corner tt -j 2 --out build/datasheet/model

.. end generated: runs
