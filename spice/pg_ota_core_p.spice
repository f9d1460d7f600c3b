* pg_ota_core_p: core of the ptat loop's op-amp, with a source-degenerated load

.subckt pg_ota_core_p D1 D2 S OUT BIAS VDD VSS PH1 PH1_B PH2 PH2_B
* load mirror
* each source through 57.9 kohm at tt (0.12 v at the live current, gm r near 1.4 at tt and 1.6 at slow);
* with the larger load this cuts the load's share of the input offset about three times, and 1.41 x 250 um
* keeps the resistors' own share near a third of the load's
xrl1 VDD nl1 VSS sky130_fd_pr__res_high_po w=1.41 l=250
xrl2 VDD nl2 VSS sky130_fd_pr__res_high_po w=1.41 l=250
* 324 um^2 a device at w/l = 4, so vsg leaves room for the degeneration at slow and cold; a larger load
* slowed d1 at power-up, and more resistance lost the loop near the por trip on a 1 ms ramp
xml1 D1 G nl1 VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=9 ad=10.44 as=10.44 pd=72.58 ps=72.58
xml2 D2 G nl2 VDD sky130_fd_pr__pfet_01v8_lvt w=36 l=9 ad=10.44 as=10.44 pd=72.58 ps=72.58

* output chopper, ph1: xml1 the diode and d2 the output; ph2: xml2 the diode and d1 the output
* each pair device stays on its own load device; only the diode side and the output side trade places
* d1 and d2 sit near 0.69 V at slow and 1.39 V at fast, so transmission gates; none carries dc current, and
* each has the op-amp's offset alone across it when off. 1/0.15 and 2/0.35 are about 5.4 kohm at slow, which
* puts a pole near 5 MHz on the 6 pF gate line and adds about 4 % to rz
xdg1_n D1 PH1 G VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdg1_p D1 PH1_B G VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdx2_n D2 PH1 X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdx2_p D2 PH1_B X VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdg2_n D2 PH2 G VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdg2_p D2 PH2_B G VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdx1_n D1 PH2 X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdx1_p D1 PH2_B X VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 4 uA at tt against the 1.25 uA bias diode at 5/2
xmt S BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* second stage and its sink
* the sink follows the load's gate line, the diode side in either phase, through a quarter-width copy of xm5 from the same source node, so the stage current
* tracks xm5 at every corner; a copy of the degenerated load against an undegenerated xm5 moved the
* systematic offset by 0.24 mV between tt, slow and fast, and xm5 must keep its gm
* 10/6 runs about 3 uA at tt; a wider xm5 held gp up against the kick before the first stage was live
* and deepened the dip at power-up
xm5 OUT X n5 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7 n7 G n5 VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=6 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 9.2 rather than 8 takes up xm6b's share of the sink, for a systematic offset under 0.02 mV
xn8 n7 n7 VSS VSS sky130_fd_pr__nfet_01v8 w=9.2 l=4 ad=2.668 as=2.668 pd=18.98 ps=18.98
xm6a OUT n7 VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm6b OUT BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up limit, taken from the bias line
xn9 n9 BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp10 n9 n9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp11 n5 n9 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* miller capacitor and nulling resistor
* about 11 pF against the two input pair cells, with 123 kohm at tt, for a unity-gain frequency above
* 250 khz and at least 14 db of gain margin at the loop bench's five corners
xrz X nz VSS sky130_fd_pr__res_high_po w=0.69 l=260
xcc nz OUT sky130_fd_pr__cap_mim_m3_1 w=75 l=75

* wire loads, estimated until drawn
cwd1 D1 VSS 10f
cwd2 D2 VSS 10f
cwg G VSS 10f
cwx X VSS 10f
cwl1 nl1 VSS 5f
cwl2 nl2 VSS 5f
cwn5 n5 VSS 5f
cwn7 n7 VSS 5f
cwn9 n9 VSS 5f
cwnz nz VSS 10f
cwout OUT VSS 30f
.ends pg_ota_core_p
