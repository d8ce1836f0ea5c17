"""Writes the trim tables in this folder.

trim_search/ holds one trimmed sample at gain code 2 (kG 1.5) and trim code 171, on the bench's
two sweeps of Y: errors of +0.3% at 5 uA falling linearly to -0.2% at 50 uA, and the deck's log.
trim_search_garbled/ is the same with one number garbled in trim.dat. trim_step.dat holds the
25 codes of the step bench at gain code 1, with a well difference of 34.9 mV - 0.46 mV a level
and k = 1.004 (1 + 0.0018 (level - 71) + 2e-6 (level - 71)^2); trim_step_garbled.dat has one
number garbled.
"""

import os

import numpy as np

WEIGHTS = (1, 2, 3, 5, 8, 13, 21, 34, 55)
STEP_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 511, 510, 509, 507, 503, 495, 479, 447, 383, 255,
              148, 272, 292, 324, 400)
PINS = ["vdd", "g0", "g1"] + [f"t{bit}" for bit in range(9)]
VDD = 1.8


def level(code):
    return sum(weight for bit, weight in enumerate(WEIGHTS) if code >> bit & 1)


def pins(code, gain):
    return [VDD, VDD * (gain & 1), VDD * (gain >> 1 & 1)] + [VDD * (code >> bit & 1) for bit in range(9)]


def write(path, scale, names, rows):
    with open(path, "w") as handle:
        handle.write(" " + " ".join([scale, *names]) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")


def garble(source, target, line):
    lines = open(source).read().splitlines()
    lines[line] = lines[line].replace("e-0", "e-O", 1)
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_transfer(path, code, gain, err_low, err_high):
    kg = (gain + 1) / 2
    vy = np.concatenate([np.arange(0.02, 0.0801, 0.01), np.arange(0.11, 0.7101, 0.1)])
    ix = vy / 9.4e3
    error = err_low + (err_high - err_low) * (ix - 5e-6) / 45e-6
    iz = kg * ix * (1 + error / 100)
    write(path, "v-sweep", ["vy", "ix", "iz", *PINS], [[y, y, x, z, *pins(code, gain)] for y, x, z in zip(vy, ix, iz)])


for folder in ("trim_search", "trim_search_garbled"):
    os.makedirs(folder, exist_ok=True)
    write_transfer(f"{folder}/trim.dat", 171, 2, 0.3, -0.2)
    with open(f"{folder}/run.log", "w") as handle:
        handle.write("search: successive approximation to code 170, 0.41 % at vy 0.05 V and -0.22 % at 0.5 V\n")
        handle.write("search: 54 operating points, code 171, 0.28 % at vy 0.05 V and -0.21 % at 0.5 V\n")
        handle.write("Total analysis time (seconds) = 11.2\n")
        handle.write("trim_code = 171\n")
garble("trim_search/trim.dat", "trim_search_garbled/trim.dat", 5)

rows = []
for code in STEP_CODES:
    offset = level(code) - 71
    ix = 5.3e-6
    k = 1.004 * (1 + 0.0018 * offset + 2e-6 * offset**2)
    rows.append([code, ix, ix * k, 34.9e-3 - 0.46e-3 * level(code), *pins(code, 1)])
write("trim_step.dat", "code", ["ix", "iz", "wells", *PINS], rows)
garble("trim_step.dat", "trim_step_garbled.dat", 12)
