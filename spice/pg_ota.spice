* pg_ota: two-stage miller op-amp, pair and core

.subckt pg_ota INP INN OUT BIAS VDD VSS tail_w=8 cc_side=30 rz_l=20 ab_w=32 bias_w=0.42 stage_w=18
xpair INP INN D1 D2 S VSS pg_ota_pair
xcore D1 D2 S OUT BIAS VDD VSS pg_ota_core tail_w={tail_w} cc_side={cc_side} rz_l={rz_l} ab_w={ab_w} bias_w={bias_w} stage_w={stage_w}
.ends pg_ota

* ptat loop: feedback factor near 0.4 (gm of the mirror times r1), 7 pF miller
* twice the tail current cuts the load's share of the offset by sqrt(2), since the pair runs in weak inversion;
* stage_w = 20 sets the systematic offset near zero at that current
.subckt pg_ota_ptat INP INN OUT BIAS VDD VSS
xota INP INN OUT BIAS VDD VSS pg_ota tail_w=16 cc_side=60 rz_l=89.35 ab_w=32 bias_w=0.42 stage_w=20
.ends pg_ota_ptat

* veb loop: feedback factor near 5 (gm of the mirror times r2) and a pole near 1 MHz at node d,
* so an eighth of the ptat op-amp's tail current and 24 pF, which the doubled input pair needs
.subckt pg_ota_veb INP INN OUT BIAS VDD VSS
xota INP INN OUT BIAS VDD VSS pg_ota tail_w=2 cc_side=110 rz_l=137.63 ab_w=0.84 bias_w=16
.ends pg_ota_veb
