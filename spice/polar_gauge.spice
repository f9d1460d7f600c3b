* polar_gauge: ptat and reference current generator, top level

.subckt polar_gauge VDD VSS VDDS VSSS IPTAT IREF TEST TM_PTAT TM_REF RST PORN
* core
xpnp A EB C VSS pg_pnp_array
xres B EB D VSS VSS pg_res
xmir GP GV A B C D IPO IREFO BIAS VDD VSS pg_mirrors

* ptat loop holds a at b; veb loop copies the emitter voltage of q3 onto r2
xotap B A GP BIAS VDD VSS pg_ota_ptat
xotav D C GV BIAS VDD VSS pg_ota_veb

* start-up and test
xpor VDDS VSSS RST GP GV PORN pg_por
xmux IPO IREFO IPTAT IREF TEST TM_PTAT TM_REF VDD VSS pg_testmux
.ends polar_gauge
