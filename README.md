# ccsense

ccsense is the current-sense front end of the peak-current loop of an integrated buck regulator, delivered as a hard macro in SKY130 with 1.8 V devices. It is a CMOS second-generation current conveyor (CCII+) built on the mirror-compensated follower pair: the X current is mirrored back into the input follower, so both followers carry the same current and X follows Y without a load-dependent gate-source drop. The sense replica drives Y with 0.05 to 0.5 V through 1 kohm, Rx (10 kohm) turns Vy into iX, a cascoded PMOS mirror copies iX into Rz (5 kohm), and a PMOS follower drives the 1 pF input of the PWM comparator. The gain from Y to Z is Rz/Rx = 0.5 V/V.

```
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
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads, no layout), simulated in ngspice with `signoff sim signoff/ccsense.toml BENCH --corner CORNER` on the netlists of this revision. Corners: tt is 1.8 V and 27 C; ss_cold and ss_hot are 1.7 V at -40 and 125 C with resistors and capacitors high; ff_hot and ff_cold are 1.9 V at 125 and -40 C with both low. Offset figures are the worst of mean plus and minus 3 sigma over 50 mismatch samples at vy 0.05 and 0.5 V.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| function, misses | 0 | 0 | 0 | 0 | 0 | 0 |
| transfer, worst \|iZ/iX - 1\| from 5 to 50 uA (%) | 2 | 0.39 | 0.65 | 0.46 | 0.79 | 0.34 |
| bandwidth, Y source to OUT, vy 0.3 V (MHz) | at least 20 | 40.7 | 49.6 | 31.8 | 28.9 | 48.9 |
| offset, Vx - Vy, 3 sigma (mV) | 10 | 5.6 | -7.2 | 6.5 | 7.8 | 5.5 |
| wakeup, to 1% of iZ (ns) | 200 | 56 | 82 | 70 | 55 | 52 |
| wakeup_rearm, after a 5 ns low pulse on EN (ns) | 200 | 51 | 56 | 54 | 55 | 50 |
| stability, peaking at vy 0.01, 0.05 and 0.5 V (dB) | 1 | 0 | 0 | 0 | 0 | 0 |
| startup, \|Vx - Vy\| after a 10 us supply ramp (mV) | 10 | 2.9 | 4.3 | 3.5 | 5.1 | 2.9 |
| powerdown, supply current with EN low (uA) | 3 at ff_hot | | | | 0.78 | |
| active, supply current at vy 0.5 V (mA) | 0.6 at tt | 0.33 | | | | |
| transfer_mismatch, iZ/iX - 1 at 5 uA, 3 sigma (%) | 2 | 7.4 (unmet) | | | | |
| transfer_mismatch_50, iZ/iX - 1 at 50 uA, 3 sigma (%) | 2 | 3.7 (unmet) | | | | |
| xres, stretch, \|rx\| at 1 kHz from 5 to 50 uA (ohm) | 20 | 194 | 143 | 243 | 331 | 171 |
| transfer_fine, stretch (%) | 0.5 | 0.39 | 0.65 | 0.46 | 0.79 | 0.34 |
| model_bandwidth (%) | 10 at tt | not built | | | | |

Blank cells are corners that the row does not name. `signoff run` draws its mismatch samples at tt only. The offset figures at the other corners come from `signoff sim --corner` runs with the same 50 samples, and the two mismatch rows of the transfer were run at tt alone. The stretch rows gate nothing. The X resistance is measured with Y held only by its 1 kohm source. OUT sits 0.49 V (ff_hot, vy 0.05 V) to 1.10 V (ss_cold, vy 0.5 V) above ground, so the comparator's reference must track the level shift of the buffer.

Every row not yet met and every part not yet built stands in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| EN | input | 0 or VDD | 1 is active, 0 is power-down |
| IREF | input | 10 uA into the pin | reference current, from a source other than VDD |
| Y | input | 0.05 to 0.5 V | replica voltage, from a 1 kohm source |
| OUT | output | 0.49 to 1.10 V | Vz plus one source-gate drop, into 1 pF; held at VSS in power-down |

| Block | Netlist | Ports |
|---|---|---|
| ccsense | spice/ccsense.spice | VDD VSS EN IREF Y OUT |
| ccsense_core | spice/ccsense_core.spice | VDD VSS Y X Z NB ENI ENB KICK |
| ccsense_bias | spice/ccsense_bias.spice | VDD VSS EN IREF NB PB ENI ENB KICK |
| ccsense_buffer | spice/ccsense_buffer.spice | VDD VSS IN OUT PB ENB |

The top level holds Rx, Rz and the wire-load estimates of its nets. Rx is two Rz units of res_high_po in series, so Rz/Rx holds over process and temperature. KICK is the core's follower gate node, into which the bias block's one-shot injects at least 20 uA for about 40 ns after each rising edge of EN.

## Use

The main job runs the whole macro at the typical corner through every testbench and prints its figures:

    make tt

The tests (the measurement tests in pytest, then `signoff run` on each configuration in `signoff/`, then the pending list) run with:

    make test

`.ci/run` installs the Python packages into `build/venv` and runs `make test`. A single testbench at one corner runs with `make sim BENCH=wakeup CORNER=ss_cold`.

## Tools

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off tool, which runs the testbenches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and the macro is not signed off.

## Documents

The design review (`doc/design_review.rst`) keeps the faults found in the plan with the rows that cover them. The design notes (`doc/design_notes.rst`) keep each design failure met so far with its cause and fix, the budgets that are missed, and the recorded attempts at the transfer under mismatch. The technique comes from the textbook chapter *CMOS Current Conveyor* (Chapter 5, in Turkish), section 5.1, *CMOS CCII+ circuit*.
