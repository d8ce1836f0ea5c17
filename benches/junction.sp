ccsense core well junctions in power-down
* magic extracts the wells of the drawn core as capacitance only, so their leakage
* comes from the kit's diode models at the drawn areas of the isolated p-well and the deep n-well

vsupply vdd 0 {vdd}
vpwell pwell 0 0
vsubstrate substrate 0 0
xpwell pwell vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=308 pj=75
xdeep substrate vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=423 pj=94.6

.control
op
let pwell_na = i(vpwell) * 1e9
let deep_na = i(vsubstrate) * 1e9
echo "pwell_na = $&pwell_na"
echo "deep_na = $&deep_na"
.endc
.end
