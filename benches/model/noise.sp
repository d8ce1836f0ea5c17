ccsense model, output noise of the macro at vy
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=292

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 dc {vy} ac 1
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

* one summary a point, so every generator's own contribution is kept
.control
noise v(out) vysrc dec 10 1k 100meg 1
setplot noise1
set filetype = ascii
write noise.raw
.endc
.end
