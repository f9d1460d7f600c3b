* pg_ota_pair: lvt nmos input pair, split for a common centroid (a b b a)

.subckt pg_ota_pair INP INN D1 D2 S VSS
* 2 x 20/2.5 a side, 100 um^2 for 0.8 mV sigma(vos); w/l = 16 keeps vgs low for the hot 0.45 v input
xm1a D1 INN S VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2a D2 INP S VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2b D2 INP S VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1b D1 INN S VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* end dummies
xdl S VSS S VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdr S VSS S VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends pg_ota_pair
