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

The conveyor core is drawn (layout/ccsense_core.tcl) and signed off on its extracted netlist, and the bias and buffer blocks are schematics with estimated wire loads. Each figure below comes from ngspice runs of this revision, made with `signoff sim signoff/ccsense.toml BENCH --corner CORNER`, once with `--schematic` (every block from its schematic, the core without wire loads) and once as signed off (the core extracted by Magic with its capacitance, the other blocks from their schematics). The model column holds the macromodel's figure at tt, fitted in the same way by the model testbench. Corners: tt is 1.8 V and 27 C; ss_cold and ss_hot are 1.7 V at -40 and 125 C with resistors and capacitors high; ff_hot and ff_cold are 1.9 V at 125 and -40 C with both low. Offset figures are the worst of mean plus and minus 3 sigma over 50 mismatch samples at vy 0.05 and 0.5 V, from `make mismatch`. The *Datasheet* (doc/datasheet.rst) holds every figure at every corner, written by `make datasheet`.

### Extracted core

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Model, tt |
|---|---|---|---|---|---|---|---|
| function, misses | 0 | 0 | 0 | 0 | 0 | 0 | |
| transfer, worst \|iZ/iX - 1\| from 5 to 50 uA (%) | 2 | 0.39 | 0.65 | 0.46 | 0.79 | 0.34 | 0.37 |
| core_transfer, drawn core alone (%) | 2 | 0.39 | 0.65 | 0.46 | 0.79 | 0.34 | |
| bandwidth, Y source to OUT, vy 0.3 V (MHz) | at least 20 | 38.1 | 49.2 | 29.7 | 28.0 | 45.9 | 38.5 |
| offset, Vx - Vy, 3 sigma (mV) | 10 | 6.9 | -7.7 | 7.8 | 9.1 | 6.8 | |
| wakeup, to 1% of iZ, vy 0.3 V (ns) | 200 | 52 | 70 | 53 | 54 | 51 | |
| wakeup_low, to 1% of iZ, vy 0.05 and 0.1 V (ns) | 200 | 121 | 151 | 161 | 151 | 98 | |
| from_zero, 1 us at 0 V then a step to 0.05 or 0.3 V (ns) | 200 | 99 | 104 | 130 | 160 | 77 | |
| enable_z, lowest Z at enable, IREF present or late (V) | at least -0.3 | -0.15 | -0.10 | -0.10 | -0.17 | -0.18 | |
| enable_z_device, largest voltage on a device on Z (V) | 1.95 | 1.82 | 1.71 | 1.72 | 1.93 | 1.92 | |
| wakeup_rearm, after a 5 ns low pulse on EN (ns) | 200 | 53 | 71 | 55 | 55 | 52 | |
| recovery, after 1 us of Y at -0.3 V (ns) | 200 | 92 | 99 | 111 | 110 | 78 | |
| overrange, after 1 us of the Y source at VDD (ns) | 200 | 28 | 29 | 34 | 33 | 24 | |
| supply_rejection, OUT/VDD at 1 MHz (dB) | at most -30 | -39.1 | -35.4 | -37.3 | -37.8 | -40.0 | |
| stability, peaking at vy 0.01, 0.05 and 0.5 V (dB) | 1 | 0 | 0 | 0 | 0 | 0 | |
| startup, \|Vx - Vy\| after a 10 us supply ramp (mV) | 10 | 2.9 | 4.3 | 3.5 | 5.1 | 2.9 | |
| aid_off, MN32 gate-source voltage at vy 0 and 0.01 V, 3 sigma (mV) | at most -150 at ss_hot | | | -442 | | | |
| powerdown, supply current with EN low (uA) | 3 at ff_hot | | | | 1.04 | | |
| active, supply current at vy 0.5 V (mA) | 0.6 at tt | 0.33 | | | | | |
| noref, VDD - OUT with IREF open, worst plateau (mV) | 10 either way | -0.009 | 0.0004 | 0.004 | 0.006 | -0.005 | |
| noref_hold, EN edge to OUT within 50 mV of VDD, IREF open (ns) | 200 | 95 | 112 | 141 | 110 | 68 | |
| transfer_mismatch, iZ/iX - 1 at 5 uA, 3 sigma (%) | 2 | -7.8 (unmet) | -9.8 (unmet) | -6.9 (unmet) | 7.1 (unmet) | -8.8 (unmet) | |
| transfer_mismatch_50, iZ/iX - 1 at 50 uA, 3 sigma (%) | 2 | -3.9 (unmet) | -5.1 (unmet) | -3.6 (unmet) | -3.3 (unmet) | -4.2 (unmet) | |
| xres, stretch, \|rx\| at 1 kHz from 5 to 50 uA (ohm) | 20 | 222 | 143 | 235 | 307 | 334 | 31 at 30 uA |
| transfer_fine, stretch (%) | 0.5 | 0.39 | 0.65 | 0.46 | 0.79 | 0.34 | 0.37 |
| model_bandwidth, \|model / transistors - 1\| of the bandwidth (%) | 10 at tt | | | | | | 1.1 |
| model_rx, X resistance of the model at vy 0.3 V (ohm) | 200 at tt | | | | | | 31 |

Testbench figures beside the rows, extracted core:

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bandwidth at vy 0.1 V (MHz) | 16.4 | 22.1 | 11.2 | 11.7 | 22.2 |
| bandwidth at vy 0.05 V (MHz) | 7.8 | 10.1 | 5.0 | 5.7 | 11.5 |
| iZ settling after Y returns from -0.3 V to 0.05 V (ns) | 269 | 260 | 351 | 331 | 221 |
| iZ below its final value 50 ns after Y steps from 0 to 0.05 V (%) | 29 | 18 | 40 | 41 | 13 |
| overshoot of iZ after Y returns from -0.3 V (%) | 7.2 | 14.4 | 1.3 | 0.0 | 10.1 |
| current out of Y while Y is held at -0.3 V (uA) | 115 | 127 | 106 | 106 | 123 |
| current into Y while the Y source is held at VDD (uA) | 95 | 70 | 76 | 124 | 122 |
| OUT/VDD at 10 MHz (dB) | -33.4 | -25.7 | -32.6 | -32.3 | -34.0 |
| p-well and deep n-well junction leakage in power-down (nA) | 0.006 | 0.006 | 1.2 | 1.1 | 0.005 |

### Schematic

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| function, misses | 0 | 0 | 0 | 0 | 0 | 0 |
| transfer (%) | 2 | 0.39 | 0.65 | 0.46 | 0.79 | 0.34 |
| bandwidth, vy 0.3 V (MHz) | at least 20 | 35.5 | 41.0 | 27.8 | 26.8 | 42.8 |
| offset, 3 sigma (mV) | 10 | 6.7 | -7.5 | 7.6 | 8.9 | 6.6 |
| wakeup (ns) | 200 | 52 | 68 | 54 | 54 | 51 |
| wakeup_low (ns) | 200 | 124 | 128 | 165 | 150 | 99 |
| from_zero (ns) | 200 | 106 | 78 | 142 | 152 | 80 |
| enable_z (V) | at least -0.3 | -0.15 | -0.10 | -0.10 | -0.17 | -0.18 |
| enable_z_device (V) | 1.95 | 1.83 | 1.72 | 1.74 | 1.94 | 1.93 |
| wakeup_rearm (ns) | 200 | 53 | 69 | 55 | 55 | 52 |
| recovery (ns) | 200 | 64 | 65 | 88 | 80 | 50 |
| overrange (ns) | 200 | 29 | 30 | 35 | 33 | 24 |
| supply_rejection (dB) | at most -30 | -38.9 | -35.1 | -37.0 | -37.6 | -39.8 |
| stability (dB) | 1 | 0 | 0 | 0 | 0 | 0 |
| startup (mV) | 10 | 2.9 | 4.3 | 3.5 | 5.1 | 2.9 |
| powerdown (uA) | 3 at ff_hot | | | | 1.04 | |
| active (mA) | 0.6 at tt | 0.33 | | | | |
| noref (mV) | 10 either way | -0.002 | -0.0003 | 0.004 | 0.006 | -0.007 |
| noref_hold (ns) | 200 | 95 | 112 | 142 | 110 | 69 |
| transfer_mismatch, 3 sigma (%) | 2 | 8.4 (unmet) | 9.9 (unmet) | 7.5 (unmet) | 7.8 (unmet) | 9.7 (unmet) |
| transfer_mismatch_50, 3 sigma (%) | 2 | -3.9 (unmet) | -5.1 (unmet) | -3.6 (unmet) | -3.3 (unmet) | -4.2 (unmet) |
| xres, stretch (ohm) | 20 | 222 | 143 | 235 | 307 | 334 |

### Model

The model testbench fits the macromodel to block testbenches of the transistors (extracted core, bias and buffer schematics) at each corner, from `make model-corners`. Its bandwidth is compared with the transistors' in the same run. The row model_bandwidth is judged at tt only, as the specification asks.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bandwidth, model (MHz) | 38.5 | 51.8 | 29.5 | 28.7 | 46.8 |
| bandwidth, transistors in the same run (MHz) | 38.1 | 49.2 | 29.7 | 28.0 | 45.9 |
| \|model / transistors - 1\| (%) | 1.1 | 5.2 | 0.8 | 2.6 | 2.0 |
| X resistance at 30 uA (ohm) | 31 | 61 | 43 | 36 | 23 |
| worst \|iZ/iX - 1\| from 5 to 50 uA (%) | 0.37 | 0.59 | 0.44 | 1.30 | 0.33 |
| output noise at 1 MHz, model and .noise (nV/sqrt(Hz)) | 39.9, 39.6 | 33.1, 33.7 | 48.1, 47.5 | 49.7, 48.6 | 34.3, 34.5 |
| output noise from 1 kHz to 100 MHz, model and .noise (uV) | 233, 221 | 222, 208 | 275, 260 | 249, 238 | 200, 190 |

The model's dc transfer is the straight line iZ = alpha iX + z_offset fitted from 5 to 50 uA, so its worst error at the ends of the range differs from the transistors' (1.30% against 0.79% at ff_hot).

The offset and transfer_mismatch figures come from `make mismatch` (extracted core) and `make mismatch SWEEP_OPTIONS=--schematic`, both run on this revision. Adding devices to the bias and buffer blocks changes the mismatch draws of the 50 samples, so these figures moved by up to 0.9% against the previous revision with the same mirror. The other figures of both tables come from the runs of `make datasheet` on this revision. The rows wakeup_low, from_zero, enable_z and enable_z_device cover the start over the whole input range: enable_z runs with IREF present from the start and arriving 10 or 500 ns after the EN edge, and its lowest Z comes from a late IREF. The X resistance at 5 uA rose against the previous revision (157 to 334 ohm at ff_cold), since the doubled kick still acts near 5 uA where vy is below 0.05 V. Blank cells are corners that the row does not name. `signoff run` draws its mismatch samples at tt (aid_off at ss_hot), and `make mismatch` draws the same 50 samples at every corner. The stretch rows gate nothing. The X resistance is measured with Y held only by its 1 kohm source. OUT sits 0.50 V (ff_hot, vy 0.05 V) to 1.10 V (ss_cold, vy 0.5 V) above ground, so the comparator's reference must track the level shift of the buffer. With IREF open, OUT is held at VDD, so the comparator must read VDD as above its reference. The crossings of the specification's ranges that the corners do not hold, and the mismatch at every corner, are kept in *Corner crossings and mismatch*.

Every row not yet met and every part not yet built stands in `signoff/pending`, which CI prints. The two transfer_mismatch rows are out of reach after three recorded attempts (*Design notes*, Transfer under mismatch) and stay printed as unmet with their best figures.

## Drawn core

![ccsense_core layout](doc/ccsense_core_layout.png)

The core is one Magic script that places the kit's device generators in rows and joins them with straight metal lanes and straps, 5482 um2 in all. MN1 and MN2 form a common-centroid pair (ABBAABBA) beside MN9, with dummies, in one p-well tied to X inside a deep n-well on VDD. MP3, MP4 and MP6 share a common centroid in one n-well with the other PMOS units, every unit with the same orientation, and dummies close both ends. Each cascode group sits in an n-well tied to its own source, and every well and substrate group is closed by a tap ring. `signoff run signoff/ccsense_core.toml` judges it alone: DRC in the kit's KLayout deck and Magic's rules, LVS in netgen, and the core_transfer row with the bias and buffer schematics around it. The extracted D2 carries 54 fF, Z 16 fF, X 66 fF (with 40 fF of p-well junction) and KICK 58 fF, in `signoff extract signoff/ccsense_core.toml ccsense_core`.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| EN | input | 0 or VDD | 1 is active, 0 is power-down |
| IREF | input | 10 uA into the pin | reference current, from a source other than VDD |
| Y | input | 0.05 to 0.5 V | replica voltage, from a 1 kohm source |
| OUT | output | 0.50 to 1.10 V | Vz plus one source-gate drop, into 1 pF; held at VSS in power-down and at VDD with IREF open |

| Block | Netlist | Layout | Ports |
|---|---|---|---|
| ccsense | spice/ccsense.spice | none | VDD VSS EN IREF Y OUT |
| ccsense_core | spice/ccsense_core.spice | layout/ccsense_core.tcl | VDD VSS Y X Z NB ENI ENB KICK START |
| ccsense_bias | spice/ccsense_bias.spice | none | VDD VSS EN IREF NB PB ENI ENB KICK START |
| ccsense_buffer | spice/ccsense_buffer.spice | none | VDD VSS IN OUT PB ENB |

The top level holds Rx, Rz and the wire-load estimates of its nets. Rx is two Rz units of res_high_po in series, so Rz/Rx holds over process and temperature. KICK is the core's follower gate node, into which the bias block's one-shot injects at least 20 uA for about 40 ns after each rising edge of EN. START carries the same one-shot to the core, which ties the cascode bias VCP to the replica sink's gate while it is high, so the cascodes conduct at enable whatever the X current. Inside the core a small proportional kick keeps the core near 1.5 uA while Y rests at 0 V, and a slew aid drives KICK while it lags Y, as after Y returns from below ground.

## Use

Every target that runs Python first makes the virtual environment build/venv from requirements.txt, when it is missing or older than that file, and puts build/venv/bin first on `PATH`, so the `python3` of signoff's scripts and command testbenches is the project's own. An existing build/venv is kept and only brought up to requirements.txt.

The layout of the core is built from its script into build/layout/ccsense_core.gds, which every simulation of the macro then extracts. It is redrawn only when layout/ccsense_core.tcl is newer than the GDS:

    make layout

The main job runs the whole macro at the typical corner through every testbench and prints its figures:

    make tt

The tests (the measurement tests in pytest, the layout, then `signoff run` on each configuration in `signoff/`, then the pending list) run with:

    make test

`signoff run` also plants three faults, each a patch in tests/faults/ applied to a copy: MP6 widened against MP3 (caught by the transfer row), the cascode gates of MP4 tied to their own drain (caught by model_rx on the fitted model) and the core's p-well tap moved to Y (caught by LVS). `.ci/run` installs python3-venv where the Python lacks ensurepip and runs `make test`. A single testbench at one corner runs with `make sim BENCH=wakeup CORNER=ss_cold`. Two sweeps run outside CI and rewrite their sections of *Corner crossings and mismatch*: `make crossings` (the four crossings, about 2 minutes) and `make mismatch` (50 samples at every corner, about 10 minutes on 3 cores). `make layout-png` redraws the picture of the core.

The model testbench runs at every corner with `make model-corners` (about a minute on 3 cores), which keeps its output in build/model-corners/model.txt, failures too. `make linearity` evaluates the fitted model at every corner for the transfer over the whole input range and the output noise to 100 MHz, and rewrites *Linearity and noise of the model*. `make datasheet` reruns every testbench at every corner on both netlists, the bandwidth and the wake-up against Vy and the noise, and rewrites the generated tables and plots of the *Datasheet* (about 6 minutes on 2 cores). It runs `make model-corners` first when build/model-corners/model.txt is missing, and a failure there removes the file, so the next `make datasheet` runs the model again. A model.txt that `make model-corners` kept from a failed run is read as it stands.

`layout-png`, and with it `make datasheet`, needs KLayout's Python module in `PYTHON_EXE`, which make takes from the environment. Where `PYTHON_EXE` is not set, `python3` from build/venv is tried, which has no KLayout, so `layout-png` stops with a message that names the variable:

    make datasheet PYTHON_EXE=/path/to/python-with-klayout

## Tools

The project needs ngspice 45, Magic 8.3, the sky130A PDK under `$PDK_ROOT`, Python 3.11 or later with its venv module (python3-venv on Debian), from which make installs numpy, scipy, matplotlib and pytest into build/venv, KLayout's Python module for the picture of the layout, and `signoff`, the project's sign-off tool, which runs the testbenches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and the macro is not signed off.

## Documents

The *Datasheet* is the reference for users of the macro: ports, ratings, every figure at every corner from the schematic, the extracted core and the model, the level shift of OUT, power-down, wake-up, the start from a light load, the outcome with IREF absent, and the main curves. *Design review* keeps the faults found in the plan, in the first landing, in the slew aid, in the reference detector, in the drawn core and model, and in the light-load start, with the rows and runs that cover them. *Design notes* keep each design failure met so far with its cause and fix, the budgets that are missed, and the recorded attempts at the transfer under mismatch. *Corner crossings and mismatch* and *Linearity and noise of the model* hold the records outside CI. All of them are in doc/. The technique comes from the textbook chapter *CMOS Current Conveyor* (Chapter 5, in Turkish), section 5.1, *CMOS CCII+ circuit*, and the macromodel from its section 5.5, *Modelling non-ideal effects in current conveyors*.
