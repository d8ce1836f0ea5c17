"""Writes the transfer tables in this folder: a clean sweep with a 1% gain error,
the same sweep with one garbled number, and a sweep that stops short of 50 uA."""

import numpy as np

HEADER = " v-sweep vy ix iz iy\n"


def write(name, rows):
    with open(name, "w") as handle:
        handle.write(HEADER)
        for row in rows:
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


vy = np.linspace(0.04, 0.7, 67)
ix = vy / 1e4
iz = ix * 1.01
iy = np.full_like(vy, 0.2e-6)
rows = list(zip(vy, vy, ix, iz, iy))

write("transfer_good.dat", rows)
write("transfer_short.dat", rows[:40])

lines = open("transfer_good.dat").read().splitlines()
lines[10] = lines[10].replace("e-05", "e-O5", 1)
with open("transfer_garbled.dat", "w") as handle:
    handle.write("\n".join(lines) + "\n")
