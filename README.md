# ccsense

ccsense is the current-sense front end of the peak-current loop of an integrated buck regulator, delivered as a hard macro in SKY130 with 1.8 V devices. It is a CMOS second-generation current conveyor (CCII+) built on the mirror-compensated follower pair: the X current is mirrored back into the input follower, so both followers carry the same current and X follows Y without a load-dependent gate-source drop. The sense replica drives Y with 0.05 to 0.5 V through 1 kohm, Rx (10 kohm) turns Vy into iX, a cascoded PMOS mirror copies iX into Rz (5 kohm), and a PMOS follower drives the 1 pF input of the PWM comparator. The mirror's ratio k = iZ/iX is programmable: a two-bit gain code sets kG of 0.5, 1, 1.5 or 2, and a nine-bit trim code corrects the mirror's mismatch, so k = kG (1 + t). The gain from Y to Z is kG Rz/Rx, 0.5 V/V at the default gain code 1.

```
             EN   IREF  G0 G1
              |    |     |  |
        +-----v----v-----v--v--+  NB, PB, ENI, ENB, KICK, START
        |     ccsense_bias     |-------+------------------------+
        +----------------------+       |                        |
                               +-------v----------+     +-------v--------+
Y (0.05-0.5 V, 1 kohm) ------->|  ccsense_core    |--Z->| ccsense_buffer |---> OUT (1 pF)
                               |  follower pair,  |  |  | PMOS follower  |
G0 G1 (gain code) ------------>|  mirror feedback,|  |  +----------------+
T0..T8 (trim code) ----------->|  switched Z copy,|  Rz 5k
                               |  well trim       |  |
                               +--------+---------+  VSS
                                        X
                                        Rx 10k
                                        |
                                        VSS
```

## Results

The conveyor core is drawn (layout/ccsense_core.tcl) and signed off on its extracted netlist, and the bias and buffer blocks are schematics with estimated wire loads. The figures of the locked rows and the light-load rows come from `make datasheet` on this revision, which runs every testbench at every corner with `signoff sim signoff/ccsense.toml BENCH --corner CORNER`, once with `--schematic` (every block from its schematic, the core without wire loads) and once as signed off (the core extracted by Magic with its capacitance, the other blocks from their schematics), at the default gain code and the mid trim code. The gain and trim rows come from `signoff sim` and `signoff run` of their testbenches on this revision (extracted core), with the trim rows from the CI run of `signoff run signoff/ccsense.toml`. The model column holds the macromodel's figure at tt. Corners: tt is 1.8 V and 27 C; ss_cold and ss_hot are 1.7 V at -40 and 125 C with resistors and capacitors high; ff_hot and ff_cold are 1.9 V at 125 and -40 C with both low. The *Datasheet* (doc/datasheet.rst) holds every figure at every corner.

### Extracted core

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Model, tt |
|---|---|---|---|---|---|---|---|
| function, misses | 0 | 0 | 0 | 0 | 0 | 0 | |
| transfer, worst \|iZ/iX - 1\| from 5 to 50 uA (%) | 2 | 0.48 | 0.53 | 0.40 | 0.84 | 0.56 | |
| core_transfer, drawn core alone (%) | 2 | 0.43 | 0.48 | 0.36 | 0.81 | 0.52 | |
| bandwidth, Y source to OUT, vy 0.3 V (MHz) | at least 20 | 43.6 | 64.6 | 33.9 | 32.1 | 52.7 | 42.9 |
| offset, Vx - Vy, 3 sigma (mV) | 10 | 6.4 | | | | | |
| wakeup, to 1% of iZ, vy 0.3 V (ns) | 200 | 74 | 96 | 88 | 65 | 62 | |
| wakeup_low, to 1% of iZ, vy 0.05 and 0.1 V (ns) | 200 | 91 | 174 | 122 | 144 | 77 | |
| from_zero, 1 us at 0 V then a step to 0.05 or 0.3 V (ns) | 200 | 84 | 123 | 118 | 155 | 62 | |
| enable_z, lowest Z at enable, IREF present or late (V) | at least -0.3 | -0.14 | -0.10 | -0.10 | -0.17 | -0.18 | |
| enable_z_device, largest voltage on a device on Z (V) | 1.95 | 1.82 | 1.70 | 1.72 | 1.92 | 1.91 | |
| wakeup_rearm, after a 5 ns low pulse on EN (ns) | 200 | 65 | 81 | 72 | 55 | 58 | |
| recovery, after 1 us of Y at -0.3 V (ns) | 200 | 119 | 115 | 147 | 124 | 99 | |
| overrange, after 1 us of the Y source at VDD (ns) | 200 | 38 | 20 | 49 | 43 | 31 | |
| supply_rejection, OUT/VDD at 1 MHz (dB) | at most -30 | -39.4 | -35.6 | -37.6 | -37.9 | -40.2 | |
| stability, peaking at vy 0.01, 0.05 and 0.5 V (dB) | 1 | 0 | 0.0006 | 0 | 0 | 0 | |
| startup, \|Vx - Vy\| after a 10 us supply ramp (mV) | 10 | 2.97 | 4.23 | 3.50 | 5.07 | 2.95 | |
| aid_off, MN32 gate-source voltage at vy 0 and 0.01 V, 3 sigma (mV) | at most -150 at ss_hot | | | -442 | | | |
| powerdown, supply current with EN low (uA) | 3 at ff_hot | | | | 1.15 | | |
| active, supply current at vy 0.5 V (mA) | 0.6 at tt | 0.34 | | | | | |
| noref, VDD - OUT with IREF open, worst plateau (mV) | 10 either way | -0.0007 | -0.0008 | 0.004 | 0.006 | -0.0004 | |
| noref_hold, EN edge to OUT within 50 mV of VDD, IREF open (ns) | 200 | 93 | 112 | 147 | 130 | 67 | |
| transfer_mismatch, iZ/iX - 1 at 5 uA, 3 sigma, untrimmed (%) | 2 | 8.1 (unmet) | | | | | |
| transfer_mismatch_50, iZ/iX - 1 at 50 uA, 3 sigma, untrimmed (%) | 2 | -3.3 (unmet) | | | | | |
| gain, worst \|iZ/(kG iX) - 1\| from 5 to 50 uA over the four codes (%) | 2 | 0.48 | 0.53 | 0.41 | 0.94 | 0.56 | |
| y_current, largest \|iY\|/iX from 5 to 50 uA over the four codes (%) | 5 | 1.06 | 3.90 | 3.45 | 2.72 | 0.93 | |
| bandwidth_gain, lowest over the four codes, vy 0.3 V (MHz) | at least 20 | 32.1 | 41.4 | 24.7 | 23.1 | 38.6 | |
| gain_step, slowest of nine cases (ns) | 200 | 116 | 168 | 173 | 146 | 110 | |
| transfer_trimmed, 3 sigma, kG 1 (%) | 2 | 0.50 | 0.88 | 0.55 | 1.37 | 0.74 | |
| transfer_trimmed_gain2, 3 sigma, kG 2 (%) | 2 at tt | 0.49 | | | | | |
| trim_step, largest step between codes, any sample (%) | 0.3 at tt | 0.25 | | | | | |
| trim_range_low and trim_range_high, at 5 uA (%) | -10 and +10 at tt | -12.2 and +12.5 at worst | | | | | |
| xres, stretch, \|rx\| at 1 kHz from 5 to 50 uA (ohm) | 20 | 224 | 141 | 235 | 297 | 337 | 31 at 30 uA |
| transfer_fine, stretch (%) | 0.5 | 0.48 | 0.53 | 0.40 | 0.84 | 0.56 | |
| transfer_trimmed_fine, stretch, 3 sigma (%) | 0.5 at tt | 0.502 (missed) | | | | | |
| model_bandwidth, \|model / transistors - 1\| of the bandwidth (%) | 10 at tt | | | | | | 1.6 |
| model_rx, X resistance of the model at vy 0.3 V (ohm) | 200 at tt | | | | | | 31 |

### Schematic

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| function, misses | 0 | 0 | 0 | 0 | 0 | 0 |
| transfer (%) | 2 | 0.48 | 0.53 | 0.40 | 0.84 | 0.56 |
| bandwidth, vy 0.3 V (MHz) | at least 20 | 43.6 | 63.3 | 34.5 | 31.0 | 51.8 |
| wakeup (ns) | 200 | 64 | 84 | 76 | 43 | 54 |
| wakeup_low (ns) | 200 | 121 | 130 | 158 | 152 | 98 |
| from_zero (ns) | 200 | 112 | 81 | 150 | 160 | 84 |
| enable_z (V) | at least -0.3 | -0.14 | -0.10 | -0.10 | -0.17 | -0.18 |
| enable_z_device (V) | 1.95 | 1.83 | 1.70 | 1.72 | 1.92 | 1.92 |
| wakeup_rearm (ns) | 200 | 59 | 80 | 62 | 49 | 47 |
| recovery (ns) | 200 | 82 | 76 | 109 | 89 | 65 |
| overrange (ns) | 200 | 38 | 23 | 47 | 42 | 31 |
| supply_rejection (dB) | at most -30 | -38.8 | -35.1 | -37.0 | -37.5 | -39.7 |
| stability (dB) | 1 | 0 | 0.007 | 0 | 0 | 0 |
| startup (mV) | 10 | 2.97 | 4.23 | 3.50 | 5.07 | 2.95 |
| powerdown (uA) | 3 at ff_hot | | | | 1.15 | |
| active (mA) | 0.6 at tt | 0.34 | | | | |
| noref (mV) | 10 either way | -0.0009 | -0.0013 | 0.004 | 0.006 | -0.0017 |
| noref_hold (ns) | 200 | 95 | 112 | 144 | 115 | 67 |
| xres, stretch (ohm) | 20 | 224 | 141 | 235 | 297 | 337 |

### Model

The model testbench fits the macromodel to block testbenches of the transistors (extracted core, bias and buffer schematics) at each corner, from `make model-corners` on this revision. Its bandwidth is compared with the transistors' in the same run. The row model_bandwidth is judged at tt only, as the specification asks. The output noise of the model and of .noise at every corner is in the *Datasheet*.

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bandwidth, model (MHz) | 42.9 | 69.7 | 32.5 | 32.9 | 52.6 |
| bandwidth, transistors in the same run (MHz) | 43.6 | 64.6 | 33.9 | 32.1 | 52.7 |
| \|model / transistors - 1\| (%) | 1.6 | 7.9 | 4.3 | 2.6 | 0.1 |
| X resistance at 30 uA (ohm) | 31 | 61 | 43 | 36 | 23 |
| worst \|iZ/iX - 1\| from 5 to 50 uA (%) | 0.81 | 1.19 | 0.80 | 1.38 | 0.87 |

The model's dc transfer is the straight line iZ = alpha iX + z_offset fitted from 5 to 50 uA, so its worst error at the ends of the range differs from the transistors'.

The offset and transfer_mismatch figures are those of `signoff run` at tt (50 samples, extracted core). `make mismatch`, which draws the same 50 samples at every corner, has not been run on this revision, so *Corner crossings and mismatch*, section Mismatch, still holds the previous revision's figures. `make crossings` has been run on this revision, with the gain and bandwidth_gain testbenches added to its list. The bandwidth at the default code rose against the previous revision (28.0 to 32.1 MHz at ff_hot, extracted): the dump cascodes of the half group add their gate-to-well capacitance at S6H, which steadies the cascode source. Blank cells are corners that the row does not name. `signoff run` draws its mismatch samples at tt (aid_off at ss_hot, transfer_trimmed at every corner). The stretch rows gate nothing. The X resistance is measured with Y held only by its 1 kohm source. OUT sits 0.50 V (ff_hot, vy 0.05 V) to 1.10 V (ss_cold, vy 0.5 V) above ground at the default code, so the comparator's reference must track the level shift of the buffer. With IREF open, OUT is held at VDD, so the comparator must read VDD as above its reference.

The trim code is found in each sample at 27 C and 1.8 V and held at the corner, as a tester would find it. The trimmed error cannot fall much below 0.3%, because the trim moves the errors at 5 and 50 uA together and cannot change their difference, and at ff_hot the leakage and channel-length terms that appear at 125 C return on top of it. The active current at kG 2, tt and vy 0.5 V is 0.38 mA (a reduced deck of the active testbench, extracted core). *Trim at every gain code* (doc/trim_codes.rst) holds the trimmed and untrimmed spread at every gain code and corner, from `make trim-codes TRIM_SAMPLES=5` on this revision: 5 samples each, so its sigmas are rough. The 50-sample record (about 11 CPU-hours) has not been run.

Every row not yet met and every part not yet built stands in `signoff/pending`, which CI prints. The two untrimmed transfer_mismatch rows are out of reach after three recorded attempts (*Design notes*, Transfer under mismatch) and stay printed as unmet with their best figures; the trim closes that spread, as transfer_trimmed shows.

## Drawn core

![ccsense_core layout](doc/ccsense_core_layout.png)

The core is one Magic script that places the kit's device generators in rows and joins them with straight metal lanes and straps, 10014 um2 in all. MN1 and MN2 form a common-centroid pair (ABBAABBA) beside MN9, with dummies, in one p-well tied to X inside a deep n-well on VDD. The PMOS bank is two rows with one centroid: the diode side (MP3 and MP4 interleaved, MP5, MP12, MP16 and the MP10 replica) in the n-well NWD, and the eight Z units (the four of the default code and the two switched groups, each group placed symmetrically about the centre) in a row of their own in the n-well NWZ, since the trim sets the two wells apart. Every unit has the same orientation, and dummies close both ends of both rows. Each cascode group sits in an n-well tied to its own source, and every well and substrate group is closed by a tap ring. The gate and cascode switches sit in a row beside the Z units, with the gain decoder and the trim's splitters and inverters below them at the lower right and its two resistors below the diode row. The decoded lines stay in that region, and no code line crosses D2, G, X or Z; the only coupling from a code net onto D2 is the gate switches' own gate-to-drain overlap, about 0.1 fF. `signoff run signoff/ccsense_core.toml` judges it alone: DRC in the kit's KLayout deck and Magic's rules, LVS in netgen, and the core_transfer row with the bias and buffer schematics around it. The extracted D2 carries 67 fF, Z 40 fF, X 67 fF (with 43 fF of p-well junction), KICK 60 fF, NWD 138 fF and NWZ 91 fF, in `signoff extract signoff/ccsense_core.toml ccsense_core`.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | analog supply |
| VSS | supply | 0 V | ground and substrate |
| EN | input | 0 or VDD | 1 is active, 0 is power-down |
| IREF | input | 10 uA into the pin | reference current, from a source other than VDD |
| Y | input | 0.05 to 0.5 V | replica voltage, from a 1 kohm source |
| OUT | output | 0.50 to 1.10 V | Vz plus one source-gate drop, into 1 pF; held at VSS in power-down and at VDD with IREF open |
| G0, G1 | input | 0 or VDD | gain code, kG = (code + 1)/2, code = G0 + 2 G1; default 1 |
| T0 to T8 | input | 0 or VDD | trim code, bit weights 1, 2, 3, 5, 8, 13, 21, 34 and 55 of 142; mid code 292 (T2, T5 and T8 set) |

| Block | Netlist | Layout | Ports |
|---|---|---|---|
| ccsense | spice/ccsense.spice | none | VDD VSS EN IREF Y OUT G0 G1 T0 to T8 |
| ccsense_core | spice/ccsense_core.spice | layout/ccsense_core.tcl | VDD VSS Y X Z NB ENI ENB KICK START G0 G1 T0 to T8 |
| ccsense_bias | spice/ccsense_bias.spice | none | VDD VSS EN IREF NB PB ENI ENB KICK START G0 G1 |
| ccsense_buffer | spice/ccsense_buffer.spice | none | VDD VSS IN OUT PB ENB |

The top level holds Rx, Rz and the wire-load estimates of its nets. Rx is two Rz units of res_high_po in series, so Rz/Rx holds over process and temperature. KICK is the core's follower gate node, into which the bias block's one-shot injects at least 20 uA for about 40 ns after each rising edge of EN. START carries the same one-shot to the core, which ties the cascode bias VCP to the replica sink's gate while it is high, so the cascodes conduct at enable whatever the X current. Inside the core a small proportional kick keeps the core near 1.5 uA while Y rests at 0 V, and a slew aid drives KICK while it lags Y, as after Y returns from below ground.

The gain code switches Z units only, so the diode side and every fixed copy of D2 are the same at every code. The four units of the default code stay on D2, and at kG 0.5 two of them are steered to VSS through dump cascodes; kG 1.5 and 2 switch in two more groups of two units each, through gate switches in two halves whose middle sits at R1 when open. An off group holds its unit and cascode gates at VDD and its source at R1. Every edge of G0 or G1 fires the kick and the tie for about 15 ns, because switching groups pumps charge onto D2 and VCP. The trim sets the back-gate of the Z units: a tail current from NB is split by nine splitters of Fibonacci weights and steered to equal resistors from VDD to NWZ (set bits) or NWD (clear bits), so NWZ - NWD moves by about -35 to +35 mV at tt and moves the Z units' threshold against the diode side's, as the mismatch does. Code 0 lowers k by about 13% and code 511 raises it by about 13% at 5 uA, in steps of about 0.2%. The code is found once at 27 C and 1.8 V for each gain code, as a tester would, by the trim testbench (successive approximation on the sign of the summed error at 5 and 50 uA, then a search of the nearby levels).

## Use

Every target that runs Python first makes the virtual environment build/venv from requirements.txt, when it is missing or older than that file, and puts build/venv/bin first on `PATH`, so the `python3` of signoff's scripts and command testbenches is the project's own. An existing build/venv is kept and only brought up to requirements.txt.

The layout of the core is built from its script into build/layout/ccsense_core.gds, which every simulation of the macro then extracts. It is redrawn only when layout/ccsense_core.tcl is newer than the GDS:

    make layout

The main job runs the whole macro at the typical corner through every testbench and prints its figures, apart from the trim and trim_step testbenches, whose rows draw 50 mismatch samples each (`make sim BENCH=trim` runs them):

    make tt

The tests (the measurement tests in pytest, the layout, then `signoff run` on each configuration in `signoff/`, then the pending list) run with:

    make test

`signoff run` also plants four faults, each a patch in tests/faults/ applied to a copy: the four Z units of the default code widened against MP3 (caught by the transfer row), the cascode gates of MP4 tied to their own drain (caught by model_rx on the fitted model), the core's p-well tap moved to Y (caught by LVS) and the cascode gates of gain group 2 left on VCP (caught by the gain row). `.ci/run` installs python3-venv where the Python lacks ensurepip and runs `make test`. A single testbench at one corner runs with `make sim BENCH=wakeup CORNER=ss_cold`. Two sweeps run outside CI and rewrite their sections of *Corner crossings and mismatch*: `make crossings` (the four crossings, about 20 minutes on 3 cores) and `make mismatch` (50 samples at every corner, about 10 minutes on 3 cores). `make trim-codes` runs the trim testbench with 50 mismatch samples (`TRIM_SAMPLES`, on `TRIM_JOBS` jobs) at every gain code and corner, with the untrimmed spread from the gain testbench in the same samples beside it, and rewrites *Trim at every gain code* (doc/trim_codes.rst), failures too. `make layout-png` redraws the picture of the core.

The model testbench runs at every corner with `make model-corners` (about a minute on 3 cores), which keeps its output in build/model-corners/model.txt, failures too. `make linearity` evaluates the fitted model at every corner for the transfer over the whole input range and the output noise to 100 MHz, and rewrites *Linearity and noise of the model*. `make datasheet` reruns every testbench at every corner on both netlists, the bandwidth and the wake-up against Vy and the noise, and rewrites the generated tables and plots of the *Datasheet* (about 6 minutes on 2 cores). It runs `make model-corners` first when build/model-corners/model.txt is missing, and a failure there removes the file, so the next `make datasheet` runs the model again. A model.txt that `make model-corners` kept from a failed run is read as it stands.

`layout-png`, and with it `make datasheet`, needs KLayout's Python module in `PYTHON_EXE`, which make takes from the environment. Where `PYTHON_EXE` is not set, `python3` from build/venv is tried, which has no KLayout, so `layout-png` stops with a message that names the variable:

    make datasheet PYTHON_EXE=/path/to/python-with-klayout

## Tools

The project needs ngspice 45, Magic 8.3, the sky130A PDK under `$PDK_ROOT`, Python 3.11 or later with its venv module (python3-venv on Debian), from which make installs numpy, scipy, matplotlib and pytest into build/venv, KLayout's Python module for the picture of the layout, and `signoff`, the project's sign-off tool, which runs the testbenches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and the macro is not signed off.

## Documents

The *Datasheet* is the reference for users of the macro: ports, ratings, every figure at every corner from the schematic, the extracted core and the model, the level shift of OUT, power-down, wake-up, the start from a light load, the outcome with IREF absent, and the main curves. *Design review* keeps the faults found in the plan, in the first landing, in the slew aid, in the reference detector, in the drawn core and model, in the light-load start, and in the gain and trim plan, with the rows and runs that cover them. *Design notes* keep each design failure met so far with its cause and fix, the budgets that are missed, and the recorded attempts at the transfer under mismatch. *Corner crossings and mismatch*, *Trim at every gain code* and *Linearity and noise of the model* hold the records outside CI. All of them are in doc/. The technique comes from the textbook chapter *CMOS Current Conveyor* (Chapter 5, in Turkish), section 5.1, *CMOS CCII+ circuit*, and the macromodel from its section 5.5, *Modelling non-ideal effects in current conveyors*.
