Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each finding below comes
with the case that fails, and the plan was changed to fix it. No requirement
was eased. A second review of the plan added the cases R1 to R4.

The last column names the row or bench that covers each finding. Rows run in
``signoff run signoff/ccsense.toml`` on every landing, at every corner unless
the row names fewer, and rows with mismatch samples draw them at tt. The
sweeps outside CI (``make crossings`` and ``make mismatch``) keep their
figures in *Corner crossings and mismatch*.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Offset at 5 uA against the D2 pole. With pfet_01v8_lvt matching of
       10.9 mV um, an offset of 0.8 mV needs 150 to 450 um2 per PMOS, which
       puts 2 to 4.5 pF on D2 and the D2 pole at 7 to 24 MHz. Held to 0.5 pF,
       the offset is 10.6 to 14 mV.
     - Offset and D2 pole sized together: PMOS units near 64 um2, MP5 at 1:4,
       a 1:16 sense copy, about 1.1 pF on D2, buffer at 100 uA. Budgets are
       7.6 mV and 26 MHz at ss_hot.
     - ``offset`` row, 50 mismatch samples at vy 0.05 and 0.5 V at tt.
       ``bandwidth`` row at every corner, on the extracted core. The same
       mismatch run at every corner (``make mismatch``, extracted core)
       gives at most 9.1 mV, at ff_hot and vy 0.05 V.
   * - DR2
     - serious
     - The positive loop (T0 of 0.14 to 0.28 at vy 0.3 V) lowers the mirror
       pole by 1 - T0 and makes the X impedance inductive. The model would
       read 8 to 13% high against the 10% row.
     - 1 - T0 is in the pole budget. The model carries the inductive X
       branch (Chapter 5, CMOS Current Conveyor, section 5.5).
     - ``bandwidth`` row at every corner, ``xres`` bench (stretch row) with
       the X impedance at 1 kHz and 20 MHz. ``model_bandwidth`` row at tt:
       the model bench fits two inductive sections to the X impedance and
       reads 1.2% from the transistors at tt, 0.8 to 5.2% over the corners
       (``make model-corners``).
   * - DR3
     - serious
     - G headroom left out MN1's body effect. At ss_cold, 1.7 V, Rx low and
       60 uA, G reaches about 1.38 V and leaves 0.31 to 0.33 V for MP4. MN1
       then carries less than iX and Vx - Vy goes negative.
     - MN1 and MN2 sit in an isolated p-well, so neither has body effect.
     - ``function`` row at every corner, ``offset`` row with vy 0.5 V
       (mismatch at tt in CI and at every corner in ``make mismatch``). The
       crossing at ss, -40 C, 1.7 V and res low is run by ``make
       crossings``.
   * - DR4
     - serious
     - A fixed cascode bias cannot keep the Z cascode saturated from 4 uA at
       ff_hot to 60 uA at ss_cold. The drains of MP3 and MP6 then differ by
       up to 0.35 V, a transfer error of 1 to 2.5%.
     - The Z cascode bias comes from a replica that carries a copy of iX,
       with a floor from NB for start-up.
     - ``transfer`` row at every corner, from 5 to 50 uA, so ff_hot at 5 uA
       and ss_cold at 50 uA are both judged.
   * - DR5
     - serious
     - With Rx at 12.1 kohm (ss_hot), 50 uA needs 0.61 V on X, so a sweep
       that ends at 0.6 V misses the top of the range.
     - The sweep runs to 0.7 V, and the transfer measurement fails when the
       sweep does not reach 5 or 50 uA.
     - ``transfer`` row, and the measurement tests of a sweep that stops
       short of either end.
   * - DR6
     - moderate
     - Wake-up at ss_cold with vy 0.3 V. A 5 uA kick alone takes about
       220 ns to lift G and D2 and settle.
     - A one-shot of at least 20 uA for about 40 ns on the enable edge, apart
       from the small kick.
     - ``wakeup`` row at every corner.
   * - DR7
     - moderate
     - Y compensation at vy 0.05 V. MN8 at 50 mV of drain voltage sinks only
       77 to 92% of iX, so 0.4 to 1.4 uA flows into the 1 kohm source.
     - A scaled replica of MN1 holds MN7's drain at Vy, so MN7 and MN8 see
       the same drain voltage.
     - ``transfer`` bench prints the worst Y pin current from 5 to 50 uA,
       ``xres`` stretch row, ``function`` row.
   * - DR8
     - moderate
     - OUT spans 0.35 to 1.1 V over the corners, and the level shift drifts
       by about 0.55 V, more than the 0.225 V signal span.
     - The port table is corrected, and the datasheet states the level shift
       as a requirement on the comparator's reference.
     - ``function`` bench prints OUT at each plateau. The datasheet table
       waits for the corner runs.
   * - DR9
     - moderate
     - Y at 0 to 15 mV. The small kick and the D2 mirror form a loop that no
       bench covered.
     - A proportional kick of low gain. The stability row includes vy 0.01 V
       and the staircase starts and ends at 0 V.
     - ``stability`` row at vy 0.01, 0.05 and 0.5 V at every corner,
       ``function`` row.
   * - R1
     - serious
     - Power-down with Y at 0.5 V at ff_hot. G is clamped to VSS, and with
       MN1's p-well tied to Y its well-to-drain junction is forward biased by
       0.5 V. That junction is the base-emitter of an npn whose collector is
       the deep n-well at VDD, which no MOS model shows.
     - MN1 and MN2 share one p-well tied to X. X equals Y when active and is
       0 V in power-down, so no junction is forward biased. The p-well to
       deep n-well junction is estimated as a capacitor on X until the
       layout is extracted.
     - ``powerdown`` row at ff_hot, whose bench also prints the Y pin
       current.
   * - R2
     - serious
     - MP3 and MP6 mismatch. At the gm/I that the D2 pole needs, the Z
       mirror alone gives a transfer sigma of about 2% at 25 uA and 3 to 4%
       at 5 uA, and both transfer rows run without mismatch.
     - Mirror area, overdrive and the D2 pole are budgeted together against
       2%. Where that is out of reach, the row stays listed as unmet.
     - Project rows ``transfer_mismatch`` and ``transfer_mismatch_50``: 50
       samples at tt, mean and 3 sigma of the error at 5 and 50 uA. Both
       miss and stand in the pending list.
   * - R3
     - moderate
     - EN low for 5 ns while running. The core stops, but the one-shot's
       delay has not reset, so the next edge gives no kick and wake-up takes
       about 270 ns.
     - The one-shot's delay element is reset directly by the enable, so any
       low pulse that stops the core re-arms it.
     - Project row ``wakeup_rearm`` at every corner.
   * - R4
     - moderate
     - A buffer with its n-well on VDD has a gain near 0.8, and no row saw
       it, since function only asked that OUT move the way Y moved.
     - The function bench also counts a miss when the OUT step between two
       plateaus differs from the Z step by more than 5%.
     - ``function`` and ``function_tt`` rows, and the measurement tests of a
       low and a dead output gain.

Checked and found consistent in the first review: active current, power-down
leakage at ff_hot, junction leakage on X, D2 and Z at 125 C, the buffer into
1.1 pF from Rz, the start-up threshold margin and the CI time.

Review of the first landing
---------------------------

The first landing was read as netlists and waveforms and run on the
schematic at the five corners and four crossings. The cases below failed a
designer's expectation. Figures marked extracted come from the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - Y held at -0.3 V through its 1 kohm source for 1 us, then returned
       to 0.3 V. The core fell into its zero-current state and took 193 to
       334 ns to settle (schematic), because MN1 dragged G down with Y and
       the 0.3 uA floor kick alone had to lift it again. E rose toward the
       rail meanwhile, so MN8 drew about 200 uA from Y and held it near
       0.1 V after the return.
     - A slew aid (MP31, MN30, MN32, MN33) drives G while it lags Y with MN1
       cut off, and a weak long device from E to C (MN34) keeps E low. This
       adds a loop, so the change was read by a reviewer who was given only
       the requirements and the changed plan (cases A1 to A5).
     - Project row ``recovery`` at every corner: 65 to 107 ns on the
       schematic and 120 to 159 ns extracted, against 200 ns. The bench
       also prints the Y current while Y is low (104 to 127 uA out of the
       pin) and the overshoot of iZ.
   * - L2
     - moderate
     - The bandwidth follows iX, since the D2 pole does. On the schematic it
       was 5.0 to 12.5 MHz at vy 0.05 V and 10.5 to 26 MHz at vy 0.1 V.
     - Nothing is added to D2 in the layout beyond the bank's own gates and
       one lane. The extracted D2 carries 54 fF of wiring and junctions.
     - ``bandwidth`` bench figures ``f3db_vy010_mhz`` and
       ``f3db_vy005_mhz`` beside the row, extracted, at every corner (see
       the README results).
   * - L3
     - moderate
     - Wake-up at ss_cold. The Z current rises to about 12.6 uA within
       20 ns, falls back to zero for about 30 ns and overshoots before it
       settles.
     - Cause found and recorded, no change. The first rise is the buffer
       charging its input through Rz as its follower source comes up. The
       dip is the Z cascode held off until VCP is released, about 40 ns
       after D2 falls, while MP6 charges S6 to VDD. A faster release would
       move the cascode bias or open a path through MP10 and MP11 in
       power-down.
     - ``wakeup`` row at every corner: 58 to 98 ns extracted. The design
       notes keep the analysis.
   * - L4
     - moderate
     - Magic extracts the p-well to deep n-well junction as capacitance
       only (39.6 fF), with no diode and no leakage.
     - The leakage is estimated from the kit's pw2dn and ps2dn diodes at the
       drawn areas (308 um2 of p-well, 423 um2 of deep n-well), with the
       drawn core in power-down: 0.37 nA and 0.71 nA at ff_hot, beside
       776 nA drawn by the core's devices and 0.78 uA for the macro.
     - ``junction`` bench of the core configuration, and the ``powerdown``
       row at ff_hot.
   * - L5
     - minor
     - The textbook was cited by its language only.
     - The README cites the chapter by its title in translation, *CMOS
       Current Conveyor* (Chapter 5), section 5.1, *CMOS CCII+ circuit*.
       The copy held gives no title for the book itself.
     - README.
   * - L6
     - moderate
     - Supply ripple at the VDD pin reached OUT at -25 dB at 1 MHz at
       ss_cold and -29.5 dB at ss_hot, against -43 dB at Z. The PB diode
       (pfet_01v8) needed 1.43 V at ss_cold, so PB sat at 0.27 V and the
       NMOS copy that feeds it ran at the edge of saturation. Its current
       moved with VDD, and the ten buffer sources multiplied that by ten.
     - The PB diode and the buffer sources are pfet_01v8_lvt of W = 4 um,
       L = 2 um, which lifts PB to about 0.67 V at ss_cold. Extracted,
       OUT/VDD is now -35.4 to -40.1 dB at 1 MHz and -25.8 to -34.5 dB at
       10 MHz, where the ripple of Z itself sets most of the rest.
     - Project row ``supply_rejection`` (OUT/VDD at most -30 dB at 1 MHz)
       at every corner, on the ``supply`` bench, which also prints the
       rejection of OUT at 10 MHz and of Z at 1 and 10 MHz.
   * - L7
     - moderate
     - With IREF open and EN high the buffer had no current, and OUT sat
       anywhere from 0.02 to 0.38 V depending on the corner and on Y,
       below the valid range, where the comparator would read no current
       and leave the switch on.
     - A detector in the buffer compares a copy of the PB current with a
       weak sink. Without the reference it opens the follower's return
       and lifts OUT to VDD, the reading that ends the on-time.
     - Project rows ``noref`` (OUT within 10 mV of VDD at the end of every
       plateau of Y) and ``noref_hold`` (at most 200 ns from enable, after
       R-D1 below) at every corner, on the ``noref`` bench.

Review of the slew aid
----------------------

The reviewer worked from the requirements and the changed plan alone, with
hand calculations and reduced decks of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A1
     - moderate
     - The plan claimed that MN30 sinks about twice the kick current at
       MN1's gate-source voltage. The reduced deck gave a ratio of 0.86 to
       0.92 at ss_hot (1.45 to 1.77 at tt, 2.3 to 3.45 at ff_cold), so with
       Y held below ground the aid could turn on, and with 35 to 50 mV of
       mismatch it stayed on.
     - The claim is corrected. A half-size MP31 gave more margin but slowed
       the extracted recovery to 209 to 256 ns, so MP31 stays a full kick
       copy. With Y below ground at ss_hot the aid does conduct (MN32 at
       +15 to +384 mV, 50 samples), which only lifts G early. At Y of 0 and
       0.01 V it stays off.
     - Project row ``aid_off``: MN32's gate-source voltage with 50 mismatch
       samples at ss_hot and vy 0 and 0.01 V, mean plus 3 sigma at most
       -150 mV (-409 mV extracted).
   * - A2
     - minor
     - MN32's current has no limit. The reduced deck showed 33 to 77 uA and
       an iX overshoot of 12 to 23% at ff_cold after the return, which
       reaches OUT as a false peak for the comparator.
     - Recorded, not changed. A current limit on MN32's drain would slow the
       recovery, which has 41 ns of margin at its worst corner.
     - The ``recovery`` bench prints ``overshoot_pct`` at every corner (see
       the README results).
   * - A3
     - minor
     - The recovery row returns Y to 0.3 V only. Returning to 0.05 V takes
       270 to 430 ns in the reduced deck (283 ns at ss_cold and 393 ns at
       ff_hot on the schematic), mostly the light-load response of the
       core, since a plain step from 0 to 0.05 V already takes 122 to 197 ns.
     - Recorded, not changed.
     - Hand runs of the recovery bench with the return level changed; the
       datasheet is to state it.
   * - A4
     - minor
     - Below 0.05 V on Y the current out of Y is the kick plus MP31's copy,
       about twice the kick.
     - Recorded for the datasheet.
     - The ``powerdown`` and ``active`` benches print the Y pin current.
   * - A5
     - minor
     - With Y below ground MN34 holds E one threshold up, so MN8 sources
       current into the replica and Y sits above -0.3 V.
     - Recorded. The Y current below ground is a datasheet figure.
     - The ``recovery`` bench prints the Y current while Y is low.

The reviewer also checked, and found to hold: MN32's leakage into G when off
(14 to 15 pA at ff_hot and ss_hot), no change to the offset, the transfer or
the X resistance, the kick loop at vy 0.01 V, normal steps of Y at every
corner (the aid does not fire), power-down with no DC path, wake-up, and Y
above its range.

Review of the reference detector
--------------------------------

The change for L6 and L7 (lvt PB sources, the reference detector and the
lift of OUT) was reviewed from the requirements and the changed netlists
alone, with runs of the sign-off testbenches at every corner and reduced
decks on the kit's models, extracted core. Figures are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-D1
     - moderate
     - With IREF open at enable, the lift (W = 0.42 um, L = 1 um) charged
       the 1 pF load with 1 to 2 uA, so OUT crossed the whole valid range
       and stayed below full scale for 107 ns (ff_hot) to 423 ns (ss_cold),
       read as a low current. Every re-enable repeated it.
     - The lift is W = 2 um, L = 0.15 um. OUT reaches VDD less 50 mV in 27
       to 40 ns. During a normal enable OUT now rises above full scale for
       about 30 ns, inside the wake-up time, and the power-down current at
       ff_hot rises from 0.89 to 1.04 uA.
     - ``noref_hold`` row, tightened to 200 ns. ``wakeup``, ``wakeup_rearm``
       and ``powerdown`` rows.
   * - R-D2
     - moderate
     - IREF lost while running (10 uA to 0 in 10 ns, Y at 0.3 V). The
       buffer's sources and the detector share PB, so OUT falls with the PB
       current before the detector trips, which happens only at 7 to 25% of
       the nominal current. At ss_hot OUT fell from 0.778 to 0.474 V and
       read low for 448 ns (266 ns with the R-D1 lift).
     - Not fixed. A trip point near nominal needs a sink that spreads less
       over the corners than the long NMOS stack (3.1 times from ss_hot to
       ff_cold). The datasheet states that the detector covers a missing
       reference at enable, and that a loss while running can read low for
       a few hundred nanoseconds.
     - Reduced decks with IREF stepped to zero; the datasheet.
   * - R-D3
     - minor
     - A weak IREF trips the detector only below 0.68 uA (ss_hot) to
       2.52 uA (ff_cold). At 2 uA OUT reads 122 to 182 mV low at four
       corners, as in the previous revision.
     - Recorded. The datasheet gives the detection range.
     - Reduced decks with IREF swept.
   * - R-D4
     - minor
     - In a normal enable at ff_cold the return switch is open while PB
       settles, and Z is pulled to -0.2 V at 35 ns (-8 mV before the
       change). OUT still settles by 58 ns.
     - None. It ends inside the wake-up time.
     - ``wakeup`` row.
   * - R-D5
     - moderate
     - Outside the change: with 0.05 V on Y, iZ stays near zero for 300 to
       700 ns after enable and settles at 200 ns (ff_hot) to 810 ns
       (ss_cold). The wakeup row is run at 0.3 V only, as the specification
       asks, so nothing catches it. The previous revision does the same.
     - Not fixed. The light-load start rests on the proportional kick,
       which fades at a few uA. The datasheet states the wake-up time at
       the bottom of the range.
     - Reduced decks of the wakeup bench at 0.05 V.
   * - R-D6
     - minor
     - Outside the change: OUT moves with IREF through the buffer current,
       by -21 to -32 mV at 8 uA and +15 to +28 mV at 12 uA, about 4 to
       6 uA of iX.
     - Recorded. The comparator's reference must come from the same IREF,
       or take the shift as error.
     - Reduced decks with IREF at 8 and 12 uA.

The reviewer also checked, and found to hold: the detector margin at 8, 10
and 12 uA (DETECT within 60 mV of VDD, lowest 1.664 V over 30 mismatch
samples at 8 uA), a late or slowly ramping IREF, EN toggled with IREF open
(OUT held at VSS in power-down with no fight between clamp and lift), the
saturation of the PB copy and the sources at ss_cold, and the return
switch's cost at ff_hot (0.04% of gain). The ``noref`` bench's supply
current swings by about 4 uA at its 2 ns steps of Y, so its idd figures are
not reliable at the 1 uA level.

Review of the drawn core and the model
--------------------------------------

The landed macro (core drawn and extracted, model, datasheet) was run at the
five corners and the four crossings, and its wake-up and pulsed-input
waveforms were read node by node. Every locked row held. The cases below
failed a designer's expectation. H1 replaces R-D5, and H2 replaces R-D4,
whose -0.2 V was measured before the lift of OUT was strengthened. Figures
after the fix are from ``signoff sim`` runs of the named testbenches at every
corner on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - H1
     - serious
     - Wake-up at 0.05 V on Y settled 200 to 805 ns after EN (ss_cold
       worst) and at 0.1 V 115 to 390 ns. iZ fell back to zero when the
       one-shot ended while VCP fell on the replica's floor, and the
       cascodes held MP4 off. A step of Y to 0.05 V after a rest of 1 us at
       0 V left Z 3.5% low after 200 ns (ss_hot).
     - MN35 ties VCP to the replica sink's gate Q while the one-shot runs.
       The kick's floor (MN17) and output (MP19) are doubled, so the core
       idles near 1.5 uA while Y rests at 0 V. Wake-up at 0.05 V is 107 to
       175 ns and at 0.1 V 70 to 101 ns. The step from 0 V settles in 77 to
       160 ns (0.05 V) and 37 to 56 ns (0.3 V).
     - ``wakeup_low`` and ``from_zero`` rows, every corner. The
       ``recovery`` testbench prints the return from -0.3 V to 0.05 V
       (``settle_low_ns``, 221 to 351 ns).
   * - H2
     - moderate
     - At every enable Z fell to -0.48 to -0.73 V 31 to 42 ns after the EN
       edge, and MP6C saw up to 2.44 V. The detector read IREF as missing
       while PB settled, the lift took OUT to VDD, and its release pulled Z
       down through the follower's gate capacitance.
     - The one-shot sinks 20 uA more from PB, and the lift waits 30 to
       70 ns after EN on a ramp of its own. MN35 at L = 1 um and a slower
       ENI edge keep VCP below VDD plus 25 mV at enable. Z stays above
       -23 mV and MP6C sees at most 1.92 V.
     - ``enable_z`` and ``enable_z_device`` rows, every corner.
   * - H3
     - moderate
     - The out-of-reach record of the transfer under mismatch varied only
       the area and length of pfet_01v8_lvt units, and did not say why lvt
       is needed, though the kit's mismatch slope is 13.9 mV um for
       pfet_01v8_lvt against 5.9 for pfet_01v8.
     - The record now states the headroom reason. As a diode of four
       units at 60 uA and ss_cold, pfet_01v8 needs 1.38 V of source-gate
       voltage and puts D2 at 0.32 V, under the 0.55 V of X, where
       pfet_01v8_lvt needs 0.93 V.
     - The attempt records in doc/attempts and the pending reason.
   * - H4
     - minor
     - The README's schematic offset and transfer_mismatch figures came
       from the previous bias and buffer.
     - Rerun on this revision, naming the run.
     - ``make mismatch SWEEP_OPTIONS=--schematic`` and ``make mismatch``.
   * - H5
     - moderate
     - On a fresh clone ``make tt`` stopped at the model testbench (no
       scipy), because only .ci/run installed the Python requirements, and
       ``make datasheet`` stopped for want of the model's output.
     - The Makefile builds build/venv from requirements.txt when it is
       missing or older, puts it first on PATH for signoff's scripts, and
       ``make datasheet`` runs the model at every corner when its output is
       missing.
     - ``make tt`` on a fresh clone with an empty HOME.

Review of the light-load start
------------------------------

The change for H1 and H2 (the tie of VCP during the one-shot, the PB boost,
the lift's delay, the slower ENI edge and the doubled kick) was reviewed from
the requirements and a description of the change alone, with runs of the
sign-off testbenches and reduced decks at every corner (IREF ramped late, EN
pulses, a scan of every device's terminal voltages through enable, disable
and re-enable). The figures after the fix are from ``signoff sim`` runs on
the extracted core unless marked.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - moderate
     - IREF arriving after EN pulled Z far below ground: -0.31 to -0.75 V
       at ff_cold with IREF 1.5 to 9.5 ns late, and -0.55 to -1.01 V with
       IREF 500 ns late, about 40 ns after IREF, with 1.953 V across MP6C.
       The detector released after the lift's delay, and the return closed
       within a few ns.
     - The return's gate is held high in power-down and during the lift's
       delay, rises over about 30 ns when the detector releases, and falls
       slowly enough that a detector still rising as the delay ends does not
       trip it. The PB boost is 5 uA. Z stays above -0.16 V with IREF 10 or
       500 ns late (ff_cold worst).
     - ``enable_z`` and ``enable_z_device`` rows, now run with IREF at the
       start and 10 and 500 ns after the EN edge, every corner.
   * - W2
     - moderate
     - The node between the PB boost's switch and its NB-gated sink floated
       and reached 4.49 V at ff_hot at enable, and -0.45 V at disable
       (schematic, the kit's charge model).
     - The switch is on the VSS side of the sink.
     - Device scan of the reduced deck, ff_hot and ff_cold (schematic).
   * - W3
     - minor
     - K rises to 2.18 to 2.21 V at ff_hot and ff_cold at every enable
       (2.16 to 2.19 V before the change), so MP31 sees up to 2.30 V
       between gate and drain for 11 to 17 ns.
     - Recorded. Smaller devices on NB and K moved the charge onto VCP
       instead (*Design notes*, Kicks above VDD at enable).
     - Device scan of the reduced deck (schematic). No row.
   * - W4
     - minor
     - RAMP fell to -0.21 V at ff_hot and ff_cold at every enable, putting
       2.11 V across the ramp's charging device.
     - The charging device is L = 3 um with a 400 fF capacitor. RAMP stays
       above -20 mV (schematic).
     - Device scan of the reduced deck (schematic).
   * - W5
     - minor
     - At the falling EN edge at ff_cold, Z dips to -0.1 V while S6 is
       pulled to VDD, and MP6C sees 1.953 V (1.963 V before the change).
       The enable_z testbench records no disable edge.
     - Recorded. The rows' text now says that they cover the enable edge.
     - Reduced deck with EN pulsed low. No row.
   * - W6
     - minor
     - With IREF absent the one-shot never ends, since its timer runs on an
       IREF copy, so VCP stays tied to Q. With Y at 0 V the supply draws
       0.6 uA (ss_cold) to 68 uA (ff_hot), and at ss_cold the core stays
       near zero current at 0.05 V. OUT is still held at VDD.
     - Recorded in the datasheet (IREF absent). A floor for the timer that
       needs no IREF cut the one-shot too short (*Design notes*, One-shot
       without IREF).
     - ``noref`` testbench figures.

The reviewer also checked, and found to hold: wake-up at 0.05 V under 20
mismatch samples at ss_hot (162 to 183 ns) and ff_hot (153 to 167 ns), the
step from 0 V under 20 samples at ff_hot (149 to 176 ns), Z under 20 samples
at ff_cold and ss_hot (above -17 mV), EN low pulses of 1 to 200 ns (settled
within 176 ns), the offset at 0.05 V (nominal unchanged at every corner),
the kick loop at vy 0, 0.003 and 0.01 V, aid_off, power-down and the earlier
rows. These runs were made before the fix for W1, W2 and W4.

Review of the gain and trim plan
--------------------------------

The plan for the programmable gain and the trim was reviewed from the
requirements and the plan alone, with the built netlists and the kit for
device facts, and worked by hand. Each finding changed the plan, and the
table gives the fix as built and the row that covers it. Figures are from
``signoff sim`` runs of the named testbenches on the extracted core unless
marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - An off Z group with its source pulled to VDD and its cascode gate on
       VCP passes the pull-up's current into Z, about 10 uA a group. With
       the cascode gate at VDD too, its leakage (67 nA a unit at ff_hot)
       is still 16% of iZ at kG 0.5 and 5 uA.
     - Groups 2 and 3 hold their unit gates and cascode gates at VDD when
       off, and tie their sources to R1, the replica's copy of the working
       level, so the off cascode sees its gate above its source. kG 0.5
       does not switch units off at all: two of the four default units are
       steered to a dump through their own cascodes.
     - ``gain`` row at every code and corner: at most 0.94% (ff_hot, kG 2),
       0.93% at kG 0.5.
   * - P2
     - serious
     - A trim that adds a fixed fraction of iX cannot cancel threshold
       mismatch, whose effect scales with gm/I, at both 5 and 50 uA, nor
       follow gm/I to the corners.
     - The trim moves the Z units' threshold through their back gate: the
       Z units sit in an n-well of their own (NWZ) and the diode side in
       NWD, and the code sets NWZ - NWD within about +-40 mV. The search
       finds the code from the transfer at 5 and 50 uA at 27 C and 1.8 V.
     - ``transfer_trimmed`` row at every corner, 50 samples: 0.50% (tt) to
       1.37% (ff_hot) at mean plus 3 sigma, against 7.8% untrimmed at
       5 uA.
   * - P3
     - serious
     - A binary DAC's own mismatch gives its MSB an error of 1.3 to 2.3
       steps, so the characteristic folds or leaves gaps, and a binary
       search stops away from the best code.
     - Nine splitters of Fibonacci weights (radix 1.62, 142 levels) share
       one tail current, so no bit outweighs the sum of the lower ones by
       less than a third of itself. The search is a successive
       approximation on the sign of the summed error, which tolerates
       folds, followed by a local search of the nearby levels.
     - ``trim_step`` row (largest gap between neighbouring values of k,
       50 samples at tt): 0.25% at most. The trim range rows: -12.2% and
       +12.5% at worst.
   * - P4
     - serious
     - D2 load. A trim feed on D2 and four more units at kG 2 take the
       worst crossing from 25.7 to about 24.1 MHz at the default code and
       to about 19.3 MHz at kG 2.
     - The trim puts nothing on D2. The default code keeps its four units
       on D2 with no switch; only kG 1.5 and 2 switch units in, through
       two-half gate switches whose middle sits at R1 when open.
     - ``bandwidth_gain`` row at every code and corner: 23.1 MHz at worst
       (ff_hot, kG 0.5), 32.1 MHz at the default code (ff_hot), against
       28.0 MHz before the change.
   * - P5
     - serious
     - Power-down with logic. Flip-flops and port buffers of the control
       block would take the macro to 2.4 to 2.9 uA at ff_hot.
     - The control block is not part of this change. The core's own code
       logic is static, at L = 0.5 um, and an off group floats between two
       off devices in power-down. The macro draws 1.15 uA at ff_hot at the
       default code (``make datasheet``) and 1.39 uA at kG 2 (a reduced deck,
       schematic).
     - ``powerdown`` row at ff_hot.
   * - P6
     - moderate
     - A trim fed from a fixed copy of iX scales as 1/kG, and one code
       found at kG 1 leaves the extra groups' mismatch untrimmed.
     - The well voltage acts on every active Z unit, and the chip keeps
       one trim code for each gain code.
     - ``transfer_trimmed_gain2`` row at tt (0.49%); ``make trim-codes``
       for every code and corner, recorded in *Trim at every gain code*
       with five samples each.
   * - P7
     - moderate
     - A gain step from kG 0.5 to 2 puts 0.1 to 0.2 pC on D2 and lifts it
       by 0.1 to 0.15 V, and at 5 uA every mirror nearly stops for 20 to
       40 ns.
     - The bias block fires the kick and the tie of VCP to Q for about
       15 ns at every edge of a gain pin (see Q5 and *Design notes*, Gain
       step pumping VCP and D2).
     - ``gain_step`` row, nine cases at every corner: 41 to 172 ns (ss_hot,
       Y held at 0.05 V, worst).
   * - P8
     - minor
     - alterparam needs a reset, which reloads the deck about eight times a
       sample.
     - The search steps the code sources with alter and never resets.
     - The trim testbench prints the search's own time in its log.
   * - Q2
     - serious
     - An off group's source left floating sits low, and its rise of about
       1 V at turn-on pushes 0.2 to 0.4 pC through the cascode gates onto
       VCP.
     - An off group's source is tied to R1 while EN is high. In power-down
       the tie opens, so the off cascode leaks only between two off
       devices.
     - ``gain_step`` row, every corner.
   * - Q3
     - serious
     - Switching out diode-side units for high gains leaves MP5, MP12 and
       MP16 as fixed fractions of the diode side, so MN8 sinks 2 iX from Y
       and the gain from the source is 7.6 to 10.8% low.
     - The diode side and every fixed copy of D2 are the same at every
       code; the gain comes from Z units only.
     - ``y_current`` row at every code and corner: 0.9 to 3.9%, equal at
       every code.
   * - Q4
     - serious
     - A trim resistor shared by the Z groups carries kG iX against one
       under MP3 and MP4 that carries iX, so they agree at one code only.
     - The trim is a well voltage, the same for every Z unit at every code
       and current, with no resistor in any unit's source.
     - ``gain`` row at every code and corner, ``transfer_trimmed``.
