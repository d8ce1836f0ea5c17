Transfer under mismatch, attempt 2
==================================

PMOS mirror units of W = 10 um and L = 1.6 um (16 um2 a unit, four a side,
64 um2 a device), as drawn now.

On the schematic, 50 mismatch samples of the transfer testbench at tt gave a
sigma of 2.46% at 5 uA and 1.09% at 50 uA, so mean plus and minus 3 sigma
reached 7.4% and 3.7%. The drawn and extracted core gives 7.8% and 3.9% at
tt in ``make mismatch`` on the current revision, whose added bias and buffer
devices changed the mismatch draws (8.2% and 3.8%, and 7.4% and 3.7%,
before), and 6.9 to 9.8% at 5 uA and 3.3 to 5.1% at 50 uA over the five
corners. A
3-sigma spread of 2% at 5 uA needs about 1000 um2 a PMOS, which would bring
the D2 pole near 3 MHz. These units are kept, since the bandwidth row binds.
