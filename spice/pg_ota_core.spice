* pg_ota_core: load, tail, second stage and miller compensation of the veb loop's op-amp

.subckt pg_ota_core D1 D2 S OUT BIAS VDD VSS CLEAR tail_w=8 cc_side=30 rz_l=20 ab_w=32 bias_w=0.42 stage_w=18
* load mirror, 96 um^2 a device; w/l = 2/3 lowers its gm against the pair's, so its share of sigma(vos) is about 0.4 mV
* at tail_w = 8 and 0.28 mV at 16
xml1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xml2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail, 2 uA at tail_w = 8 against the 1.25 uA bias diode at 5/2; weak inversion keeps vds near 0.1 v
xmt S BIAS VSS VSS sky130_fd_pr__nfet_01v8 w={tail_w} l=2 ad={0.29*tail_w} as={0.29*tail_w} pd={2*(tail_w+0.29)} ps={2*(tail_w+0.29)}

* second-stage sink, 4 uA in all, split by ab_w and bias_w between two sources
* the veb loop takes the bias line only (bias_w = 16), because a sink that follows d1 feeds forward past the
* miller capacitor; in the ptat loop a sink mirrored from bias closed a positive loop through the ptat copy,
* so its own core (pg_ota_core_p) follows d1
* xm7 is a whole copy of the load and xn8 a wide diode, so the sink is four times the load current
* to within a few percent; a narrow 1/4 copy and a w = 1 diode ran the sink 30 % high and pulled d2 90 mV below d1
xm7 n7 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn8 n7 n7 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6a OUT n7 VSS VSS sky130_fd_pr__nfet_01v8 w={ab_w} l=4 ad={0.29*ab_w} as={0.29*ab_w} pd={2*(ab_w+0.29)} ps={2*(ab_w+0.29)}
xm6b OUT BIAS VSS VSS sky130_fd_pr__nfet_01v8 w={bias_w} l=2 ad={0.29*bias_w} as={0.29*bias_w} pd={2*(bias_w+0.29)} ps={2*(bias_w+0.29)}

* second stage at four times the load's current; l = 6 rather than the load's 12 keeps its gate small for the
* second pole, and w/l near 3 rather than 4 x 2/3 makes up for the shorter l; stage_w trims the systematic offset
xm5 OUT D2 n5 VDD sky130_fd_pr__pfet_01v8_lvt w={stage_w} l=6 ad={0.29*stage_w} as={0.29*stage_w} pd={2*(stage_w+0.29)} ps={2*(stage_w+0.29)}

* pull-up limit, ten times the live second-stage current, taken from the bias line
* with every current of the op-amp following the core, a dip in the core current cannot outrun the op-amp and collapse the loop
xn9 n9 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp10 n9 n9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp11 n5 n9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* miller capacitor and nulling resistor
* the resistor is 0.69 um wide, a width that the kit's generator draws; rz_l = 89.35 and 137.63 give 42.6 and
* 65.3 kohm at tt
xrz D2 nz VSS sky130_fd_pr__res_high_po w=0.69 l={rz_l}
xcc nz OUT sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}

* miller capacitor clear, on from power-up until pg_por trips
* a slow supply fall leaves xcc charged, and after the next power-up the first stage's tail needs tens of
* microseconds to slew that charge off, so the clear empties it before the kick, as in a start from zero.
* standard vt keeps the leakage into nz at picoamperes once off
xclear nz CLEAR OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated until drawn
cwd1 D1 VSS 10f
cwd2 D2 VSS 15f
cwn5 n5 VSS 5f
cwn7 n7 VSS 5f
cwn9 n9 VSS 5f
cwnz nz VSS 10f
cwout OUT VSS 30f
.ends pg_ota_core
