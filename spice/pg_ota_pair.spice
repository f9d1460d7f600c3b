* pg_ota_pair: lvt nmos input pair, split for a common centroid (a b b a)

.subckt pg_ota_pair INP INN D1 D2 S VSS
* 2 x 60/5 a side: 600 um^2 puts the pair's share of sigma(vos) near 0.22 mV; w/l = 24 keeps vgs low for the hot 0.45 v input
* l = 5 raises the first-stage gain, which divides what is left of the systematic offset
xm1a D1 INN S VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2a D2 INP S VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm2b D2 INP S VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1b D1 INN S VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* end dummies
xdl S VSS S VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xdr S VSS S VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=5 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends pg_ota_pair
