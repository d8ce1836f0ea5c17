ccsense core in power-down with its well junctions
* magic extracts the wells of the drawn core as capacitance only, so their leakage comes from the
* kit's diode models at the drawn areas of the isolated p-well (on X) and the deep n-well (on VDD)
.include spice/ccsense_bias.spice
.include spice/ccsense_buffer.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
vcore vdd vdd_core 0
ven en 0 0
iref 0 iref 10u
vysrc ysrc 0 0.5
rysrc ysrc y 1k

xbias vdd 0 en iref nb pb eni enb kick start g0 g1 ccsense_bias
xcore vdd_core 0 y x z nb eni enb kick start g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense_core
xbuffer vdd 0 z out pb enb ccsense_buffer
xrx1 x xmid 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrx2 xmid 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
xrz z 0 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
cload out 0 1p

vpwell x_well x 0
vdeep substrate 0 0
xpwell x_well vdd_core sky130_fd_pr__model__parasitic__diode_pw2dn area=308 pj=75
xdeep substrate vdd_core sky130_fd_pr__model__parasitic__diode_ps2dn area=423 pj=94.6

.control
tran 1n 2u 0 10n
meas tran core_amps avg i(vcore) from=1.5u to=2u
meas tran pwell_amps avg i(vpwell) from=1.5u to=2u
meas tran deep_amps avg i(vdeep) from=1.5u to=2u
let core = core_amps * 1e9
let pwell = pwell_amps * 1e9
let deep = deep_amps * 1e9
echo "core_idd_na = $&core"
echo "pwell_na = $&pwell"
echo "deep_na = $&deep"
.endc
.end
