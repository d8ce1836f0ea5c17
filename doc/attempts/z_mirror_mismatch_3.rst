Transfer under mismatch, attempt 3
==================================

Every PMOS unit of the mirror bank at L = 3.2 um (W = 10 um, 32 um2 a unit),
on the schematic: ``signoff sim signoff/ccsense.toml transfer_mismatch
--corner tt,ss_hot --schematic --samples 50`` and ``signoff sim
signoff/ccsense.toml bandwidth transfer --corner tt,ss_hot,ff_hot
--schematic`` on a copy of the project with the longer units.

The sigma fell to 1.24% at 5 uA and 0.47% at 50 uA at tt, so mean plus and
minus 3 sigma reached 3.7% and 1.6% (3.4% and 1.5% at ss_hot). The spread
halved, since the area doubled and gm/I fell, but D2 carried twice the gate
capacitance, and the bandwidth at vy 0.3 V fell to 11.2 MHz at tt, 8.9 MHz
at ss_hot and 9.2 MHz at ff_hot against the 20 MHz row. The change was not
kept.

With the bandwidth row binding, the untrimmed Z mirror cannot reach 2% at 3
sigma at 5 uA, and reaches it at 50 uA only by losing the bandwidth. A
trimmed mirror belongs with the programmable gain of the later ECCII work.

The bank is pfet_01v8_lvt for headroom: as a diode of four units at 60 uA
and ss_cold, pfet_01v8 needs 1.38 V of source-gate voltage and would put D2
at 0.32 V, under the 0.55 V of X, where pfet_01v8_lvt needs 0.93 V. The
kit's threshold mismatch slope is 13.9 mV um for pfet_01v8_lvt at these
sizes against 5.9 for pfet_01v8, which sets most of the spread.
