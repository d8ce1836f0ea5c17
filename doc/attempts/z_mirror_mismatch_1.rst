Transfer under mismatch, attempt 1
==================================

PMOS mirror units of W = 16 um and L = 1 um (16 um2 a unit) for MP3, MP4 and
MP6, on the schematic, with mismatch samples of the transfer testbench at tt.

The transfer sigma came out near 3% at 5 uA, so mean plus and minus 3 sigma
reached about 9% against the 2% of the transfer_mismatch row. For attempt 2
the units were made longer at the same area, to lower gm/I.
