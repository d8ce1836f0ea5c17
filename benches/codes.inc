* code pins of the macro, static levels through 1 kohm from the gain and trim parameters
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}
vg0 g0_src 0 {vdd*bit(gain, 0)}
vg1 g1_src 0 {vdd*bit(gain, 1)}
rg0 g0_src g0 1k
rg1 g1_src g1 1k
vt0 t0_src 0 {vdd*bit(trim, 0)}
vt1 t1_src 0 {vdd*bit(trim, 1)}
vt2 t2_src 0 {vdd*bit(trim, 2)}
vt3 t3_src 0 {vdd*bit(trim, 3)}
vt4 t4_src 0 {vdd*bit(trim, 4)}
vt5 t5_src 0 {vdd*bit(trim, 5)}
vt6 t6_src 0 {vdd*bit(trim, 6)}
vt7 t7_src 0 {vdd*bit(trim, 7)}
vt8 t8_src 0 {vdd*bit(trim, 8)}
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k
rt5 t5_src t5 1k
rt6 t6_src t6 1k
rt7 t7_src t7 1k
rt8 t8_src t8 1k
