ccsense step of the gain code, with y stepping at the same edge or held
.include spice/ccsense.spice
.include benches/codes.inc
.param trim=292

* step 0 is kg 0.5 to 2, step 1 is kg 2 to 0.5, step 2 is kg 1 to 2
.param gain={step == 0 ? 0 : step == 1 ? 3 : 1}
.param gain_to={step == 1 ? 0 : 3}

* ymode 0 and 1 leave a rest of 1 us at 0 v for 0.05 and 0.3 v at the code edge, ymode 2 holds 0.05 v from enable
.param vy_rest={ymode == 2 ? 0.05 : 0}
.param vy_step={ymode == 1 ? 0.3 : 0.05}
.param tedge=1.1u

.csparam code_edge={tedge}
.csparam g0_from={vdd*bit(gain, 0)}
.csparam g1_from={vdd*bit(gain, 1)}
.csparam g0_to={vdd*bit(gain_to, 0)}
.csparam g1_to={vdd*bit(gain_to, 1)}

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 pwl(0 0 100n 0 101n {vdd})
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 pwl(0 {vy_rest} {tedge} {vy_rest} {tedge + 5n} {vy_step})
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
* the gain sources of the code include become 3 ns ramps, so each pin keeps its 1 kohm
let wave = vector(6) * 0
let wave[2] = code_edge
let wave[4] = code_edge + 3n
let wave[1] = g0_from
let wave[3] = g0_from
let wave[5] = g0_to
alter @vg0[pwl] = wave
let wave[1] = g1_from
let wave[3] = g1_from
let wave[5] = g1_to
alter @vg1[pwl] = wave

save v(en) v(vdd) v(ysrc) v(g0) v(g1) @r.xdut.xrx1.rbody[i] @r.xdut.xrz.rbody[i]
tran 0.2n 2.3u 0 0.5n
let en = v(en)
let vdd = v(vdd)
let vsrc = v(ysrc)
let g0 = v(g0)
let g1 = v(g1)
let ix = @r.xdut.xrx1.rbody[i]
let iz = @r.xdut.xrz.rbody[i]
set wr_singlescale
set wr_vecnames
wrdata gain_step.dat en vdd vsrc g0 g1 ix iz
.endc
.end
