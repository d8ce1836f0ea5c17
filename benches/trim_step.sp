ccsense trim step, k and the well difference at a set of trim codes, operating points at vy 0.05 V
.include spice/ccsense.spice
.include benches/codes.inc
.param gain=1 trim=0

vsupply vsupply_src 0 {vdd}
rsupply vsupply_src vdd 0.5
ven en_src 0 {vdd}
ren en_src en 1k
iref 0 iref 10u
vysrc ysrc 0 0.05
rysrc ysrc y 1k
cload out 0 1p
xdut vdd 0 en iref y out g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8 ccsense

.control
save v(vdd) v(g0) v(g1) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
save v(xdut.xcore.nwz) v(xdut.xcore.nwd) @r.xdut.xrx1.rbody[i] @r.xdut.xrz.rbody[i]

* codes
* Both ends, every single bit set and every single bit cleared give the offset and the nine bit
* weights of the well difference twice over. Five codes between them, at levels 45, 63, 71 (the
* mid code), 79 and 97, check superposition and hold k where the others lie furthest apart.
compose codes values 0 1 2 4 8 16 32 64 128 256 511 510 509 507 503 495 479 447 383 255 148 272 292 324 400
let count = length(codes)
let at_ix = vector(count)*0
let at_iz = vector(count)*0
let at_wells = vector(count)*0
let at_vdd = vector(count)*0
let at_g0 = vector(count)*0
let at_g1 = vector(count)*0
let at_t0 = vector(count)*0
let at_t1 = vector(count)*0
let at_t2 = vector(count)*0
let at_t3 = vector(count)*0
let at_t4 = vector(count)*0
let at_t5 = vector(count)*0
let at_t6 = vector(count)*0
let at_t7 = vector(count)*0
let at_t8 = vector(count)*0
let supply = @vsupply[dc]
let index = 0
let setting = 0
let bit = 0
let level = 0

* one operating point a code
* A failed operating point ends the run, because its row would keep zeros.
while index lt count
  let setting = codes[index]
  let bit = 0
  while bit lt 9
    let level = supply*(floor(setting/2^bit) - 2*floor(setting/2^(bit + 1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  destroy all
  op
  strcmp compared $curplot const
  if $compared eq 0
    echo "error: no operating point at trim code $&setting"
    quit 1
  end
  let at_ix[$&index] = @r.xdut.xrx1.rbody[i]
  let at_iz[$&index] = @r.xdut.xrz.rbody[i]
  let at_wells[$&index] = v(xdut.xcore.nwz) - v(xdut.xcore.nwd)
  let at_vdd[$&index] = v(vdd)
  let at_g0[$&index] = v(g0)
  let at_g1[$&index] = v(g1)
  let at_t0[$&index] = v(t0)
  let at_t1[$&index] = v(t1)
  let at_t2[$&index] = v(t2)
  let at_t3[$&index] = v(t3)
  let at_t4[$&index] = v(t4)
  let at_t5[$&index] = v(t5)
  let at_t6[$&index] = v(t6)
  let at_t7[$&index] = v(t7)
  let at_t8[$&index] = v(t8)
  let index = index + 1
end
rusage time

* table, one row a code
* wrdata cannot write vectors of the constant plot against one scale, so they are copied into a
* plot of their own whose scale is the code.
destroy all
setplot new
let code = codes
let ix = at_ix
let iz = at_iz
let wells = at_wells
let vdd = at_vdd
let g0 = at_g0
let g1 = at_g1
let t0 = at_t0
let t1 = at_t1
let t2 = at_t2
let t3 = at_t3
let t4 = at_t4
let t5 = at_t5
let t6 = at_t6
let t7 = at_t7
let t8 = at_t8
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim_step.dat ix iz wells vdd g0 g1 t0 t1 t2 t3 t4 t5 t6 t7 t8
.endc
.end
