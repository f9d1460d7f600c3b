* pg_ota: two-stage miller op-amp, pair and core

.subckt pg_ota INP INN OUT BIAS VDD VSS tail_w=8 cc_side=30 rz_l=20 ab_w=16 bias_w=0.42
xpair INP INN D1 D2 S VSS pg_ota_pair
xcore D1 D2 S OUT BIAS VDD VSS pg_ota_core tail_w={tail_w} cc_side={cc_side} rz_l={rz_l} ab_w={ab_w} bias_w={bias_w}
.ends pg_ota
