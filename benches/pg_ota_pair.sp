* pg_ota_pair at the ptat loop's operating point

* inputs at the emitter level at 27 c, differential input split evenly
vcm cm 0 0.65
vid id 0 0
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

* drains held at the load mirror's level through ammeters, tail from an ideal sink
vload load 0 {vdd - 0.8}
vd1 load d1 0
vd2 load d2 0
itail s 0 2u

xdut inp inn d1 d2 s 0 pg_ota_pair

.control
set num_threads=1

* the sweep skips zero, so the crossing always falls between two points
dc vid -1.005m 1m 10u
meas dc vos when i(vd1)=i(vd2)
meas dc ineg find i(vd2) at=-105u
meas dc ipos find i(vd2) at=105u

* gm of one side is twice the differential transconductance of the pair
let offset_uv = abs(vos) * 1e6
let gm_us = 2 * (ipos - ineg) / 210u * 1e6
print offset_uv gm_us
.endc

.end
