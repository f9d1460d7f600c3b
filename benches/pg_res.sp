* pg_res string resistances and their ratio at the working bias

* r1 between node b and the q2 emitters, about 54 mV across it at 27 c
vr1a r1a 0 0.674
vr1b r1b 0 0.62

* r2 from node d to ground
vr2a r2a 0 0.70
vr2b r2b 0 0

xdut r1a r1b r2a r2b 0 pg_res

.control
set num_threads=1
op
let r1_kohm = (v(r1a) - v(r1b)) / i(vr1b) / 1e3
let r2_kohm = (v(r2a) - v(r2b)) / i(vr2b) / 1e3
let r2_r1 = r2_kohm / r1_kohm
set numdgt=12
print r1_kohm r2_kohm r2_r1
.endc

.end
