* pg_ota: two-stage miller op-amp, pair and core

.subckt pg_ota INP INN OUT BIAS VDD VSS CLEAR tail_w=8 cc_side=30 rz_l=20 ab_w=32 bias_w=0.42 stage_w=18
xpair INP INN D1 D2 S VSS pg_ota_pair
xcore D1 D2 S OUT BIAS VDD VSS CLEAR pg_ota_core tail_w={tail_w} cc_side={cc_side} rz_l={rz_l} ab_w={ab_w} bias_w={bias_w} stage_w={stage_w}
.ends pg_ota

* ptat loop: feedback factor near 0.4 (gm of the mirror times r1)
* two pair cells in parallel halve the variance of the pair's offset, and a core of its own degenerates the load;
* sigma(vos) at slow is about 0.25 mV against 0.41 mV with one pair and the shared core
.subckt pg_ota_ptat INP INN OUT BIAS VDD VSS PH1 PH1_B PH2 PH2_B
xpair1 INP INN D1 D2 S VSS pg_ota_pair
xpair2 INP INN D1 D2 S VSS pg_ota_pair
xcore D1 D2 S OUT BIAS VDD VSS PH1 PH1_B PH2 PH2_B pg_ota_core_p
.ends pg_ota_ptat

* veb loop: feedback factor near 5 (gm of the mirror times r2) and a pole near 1 MHz at node d,
* so an eighth of the ptat op-amp's tail current and 24 pF, which the doubled input pair needs
.subckt pg_ota_veb INP INN OUT BIAS VDD VSS CLEAR
xota INP INN OUT BIAS VDD VSS CLEAR pg_ota tail_w=2 cc_side=110 rz_l=137.63 ab_w=0.84 bias_w=16
.ends pg_ota_veb
