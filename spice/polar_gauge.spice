* polar_gauge: ptat and reference current generator, top level

.subckt polar_gauge VDD VSS VDDS VSSS IPTAT IREF TEST TM_PTAT TM_REF RST PORN CHOP
* core
xpnp A EB C VSS pg_pnp_array
xres B EB D VSS VSS pg_res
xmir GP GV P1 P2 C D IPO IREFO BIAS VDD VSS pg_mirrors

* ptat loop holds a at b; veb loop copies the emitter voltage of q3 onto r2
* chop low leaves the ptat op-amp's inp on b and p1 on a, chop high crosses both, and either level is a whole loop
xchop CHOP P1 P2 A B INP INN PH1 PH1_B PH2 PH2_B VDD VSS pg_chop
xotap INP INN GP BIAS VDD VSS PH1 PH1_B PH2 PH2_B pg_ota_ptat
xotav D C GV BIAS VDD VSS CLEAR pg_ota_veb

* start-up and test
xpor VDDS VSSS RST GP GV PORN CLEAR pg_por
xmux IPO IREFO IPTAT IREF TEST TM_PTAT TM_REF VDD VSS pg_testmux
.ends polar_gauge
