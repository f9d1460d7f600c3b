.subckt pg_por VDDS VSSS RST GP GV PORN CLEAR

* sense supply switch
* pfet_01v8 because it leaks far less than lvt at 125 C. Its on resistance is part of the top divider resistor.
xswitch1 sense_supply sense_off VDDS VDDS sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch2 sense_supply sense_off VDDS VDDS sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch3 sense_supply sense_off VDDS VDDS sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswitch4 sense_supply sense_off VDDS VDDS sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* trip divider and pnp pair
* the trip is (1 + rtop/rshunt) times vbe plus a scaled delta-vbe, which is flat near 1.40 V.
xrtop sense_supply sense VSSS sky130_fd_pr__res_high_po w=0.5 l=53
xrshunt sense VSSS VSSS sky130_fd_pr__res_high_po w=0.5 l=424
xrleft sense emitter_a VSSS sky130_fd_pr__res_high_po w=1 l=446
xrright sense emitter_b VSSS sky130_fd_pr__res_high_po w=1 l=446
xrdelta emitter_b emitter_n VSSS sky130_fd_pr__res_high_po w=1 l=66.2
xq1 VSSS VSSS emitter_a sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8a VSSS VSSS emitter_n sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b VSSS VSSS emitter_n sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c VSSS VSSS emitter_n sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d VSSS VSSS emitter_n sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e VSSS VSSS emitter_n sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f VSSS VSSS emitter_n sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g VSSS VSSS emitter_n sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h VSSS VSSS emitter_n sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator bias
* enough current for the mirror to follow a 10 us ramp
xbias bias VSSS sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbiasdiode bias bias VSSS VSSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail1 tail bias VSSS VSSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail bias VSSS VSSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and mirror
* the trip moves about 10 mV per mV of offset, so the pair is large and the loads long
xpair_a mirror emitter_a tail VSSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpair_b stage emitter_b tail VSSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_a mirror mirror sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
xload_b stage mirror sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
* without this cap the second stage pulses trip high for about 1 us when the sense supply comes up
xcstage stage sense_supply sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* second stage and bleeder
* the bleeder sinks twice the balanced stage current, so trip stays low while the pair sees no signal
* (a supply too low for the pnp pair to conduct).
xstage2 trip stage sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed1 trip bias bleed_mid VSSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbleed2 bleed_mid bias VSSS VSSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripclamp trip sense_off VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up timer
* done is decoded from the timer node, which is held at vsss until the trip, and from a latch that only
* the crossing sets and that a low timer node clears. No latch has to guess its power-up state, and a trip
* glitch shorter than the timer is undone when the node discharges.
* 0.90 Mohm and 5 pF (0.95 Mohm on the rst timer, which starts from the rst edge). The pulse ends when a
* comparator sees the node cross half the sense supply, so it lasts rc ln 2. An inverter's threshold moves
* from 0.35 to 0.5 vdd over process, supply and temperature, which with the rc spread of about +-25 % could
* not keep every pulse inside 2.3 to 4.7 us.
* CLEAR is high from power-up until the trip. Besides holding the timer empty, it clears the veb op-amp's
* miller capacitor
xpucharge_p1 pucharge_mid trip VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpucharge_p2 CLEAR done pucharge_mid VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpucharge_n1 CLEAR trip VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpucharge_n2 CLEAR done VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpucharge pu_top CLEAR VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpu pu_top pu_timer VSSS sky130_fd_pr__res_high_po w=0.35 l=903
xcpu pu_timer VSSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xpudischarge pu_timer CLEAR VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half-supply reference and crossing comparator, powered with the sense branch
* pu_cross_n is an open drain pulled up to vdds and armed by the trip, so it reads high at low supply
* before the comparator has bias (a lone pull-down lost to its own leakage at 125 C and latched done at
* 0.4 V), and after the comparator is off, when a sink holds its output low
xrpuhalf_top sense_supply pu_half VSSS sky130_fd_pr__res_high_po w=0.35 l=990
xrpuhalf_bot pu_half VSSS VSSS sky130_fd_pr__res_high_po w=0.35 l=990
xpucmp_a pucmp_mirror pu_timer pucmp_tail VSSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpucmp_b pu_cmp pu_half pucmp_tail VSSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpucmp_la pucmp_mirror pucmp_mirror sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpucmp_lb pu_cmp pucmp_mirror sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpucmp_tail pucmp_tail bias VSSS VSSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpucmp_off pu_cmp sense_off VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpucmp_out pu_cross_n pu_cmp pucmp_out_mid VSSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpucmp_armed pucmp_out_mid trip VSSS VSSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpucmp_pullup pu_cross_n VSSS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* done latch: set by the crossing, held once done and the node is high, cleared while the node is low
* the sense branch goes off only once the latch holds, so the comparator's release cannot undo done
xpulow_p pu_low pu_timer VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulow_n pu_low pu_timer VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpuhold_p1 puhold_mid pu_active VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuhold_p2 pu_hold pu_low puhold_mid VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpuhold_n1 pu_hold pu_active VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpuhold_n2 pu_hold pu_low VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpuholdinv_p pu_hold_n pu_hold VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpuholdinv_n pu_hold_n pu_hold VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdone_p1 done pu_hold_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_p2 done pu_cross_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_n1 done pu_hold_n done_mid VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdone_n2 done_mid pu_cross_n VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpuactive_p pu_active done VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpuactive_n pu_active done VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the snap takes the node to vdds, so the timer's charge stops at once and no current is left
* 20 us after a fast supply ramp
xpusnap pu_timer pu_active VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdonebuf_p done_buffer_n done VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdonebuf_n done_buffer_n done VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsenseoff_p sense_off pu_hold_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenseoff_n sense_off pu_hold_n VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rst release timer
* the same timer, comparator and latch as at power-up, reset while rst is high
xrstinv_p rst_n RST VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstinv_n rst_n RST VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstcharge rst_top RST VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrrst rst_top rst_timer VSSS sky130_fd_pr__res_high_po w=0.35 l=954
xcrst rst_timer VSSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrstdischarge rst_timer RST VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator supply: on from the release of rst until the latch holds, and off through a hold
xrstsupply_a rstsupply_mid RST VDDS VDDS sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstsupply_b rst_supply rst_hold rstsupply_mid VDDS sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrrsthalf_top rst_supply rst_half VSSS sky130_fd_pr__res_high_po w=0.35 l=990
xrrsthalf_bot rst_half VSSS VSSS sky130_fd_pr__res_high_po w=0.35 l=990
xrstbias rst_bias VSSS rst_supply rst_supply sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstbiasdiode rst_bias rst_bias VSSS VSSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstcmp_a rstcmp_mirror rst_timer rstcmp_tail VSSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstcmp_b rst_cmp rst_half rstcmp_tail VSSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstcmp_la rstcmp_mirror rstcmp_mirror rst_supply rst_supply sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstcmp_lb rst_cmp rstcmp_mirror rst_supply rst_supply sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstcmp_tail rstcmp_tail rst_bias VSSS VSSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstcmp_off1 rst_cmp RST VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstcmp_off2 rst_cmp rst_hold VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstcmp_out rst_cross_n rst_cmp rstcmp_out_mid VSSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstcmp_armed rstcmp_out_mid rst_n VSSS VSSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstcmp_pullup rst_cross_n VSSS VDDS VDDS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstlow_p rst_low rst_timer VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstlow_n rst_low rst_timer VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsthold_p1 rsthold_mid rst_active VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsthold_p2 rst_hold rst_low rsthold_mid VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsthold_n1 rst_hold rst_active VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsthold_n2 rst_hold rst_low VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstholdinv_p rst_hold_n rst_hold VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstholdinv_n rst_hold_n rst_hold VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstdone_p1 rst_done rst_hold_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstdone_p2 rst_done rst_cross_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstdone_n1 rst_done rst_hold_n rstdone_mid VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstdone_n2 rstdone_mid rst_cross_n VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstactive_p rst_active rst_done VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstactive_n rst_active rst_done VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the same snap on the rst timer; weak, so the discharge device still wins when rst rises
xrstsnap rst_timer rst_active VDDS VDDS sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rst hold, only once the power-up pulse is over
xholdn_p1 hold_n RST VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn_p2 hold_n done VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn_n1 hold_n RST holdn_mid VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdn_n2 holdn_mid done VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* kick gate: whole power-up pulse, or rst released and its timer running
xrstkick_p1 rst_kick_n rst_active VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstkick_p2 rst_kick_n rst_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstkick_n1 rst_kick_n rst_active rstkick_mid VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstkick_n2 rstkick_mid rst_n VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkickgate_p1 kick done VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkickgate_p2 kick rst_kick_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkickgate_n1 kick done kickgate_mid VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkickgate_n2 kickgate_mid rst_kick_n VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* kick and hold devices
* the kick sinks about 3.5 uA at the three corners: it pulls a dead line down within the pulse, and a live
* op-amp holds its line against it (a strong kick saturates the op-amps and the ptat loop overshoots into
* the zero-current state when it lets go)
* the hold drops under 10 mV against a 5 uA sink at 1.62 V
* gentle release: the kick devices' gate follows kick up at once and down through 2 Mohm and 2.9 pF, so the
* kick current fades over about 4 us; a kick cut at once left each op-amp sourcing what it had fought, the
* gate lines jumped 0.13 V, and the reference fell to 19 % of its final value (slow, -40 C); half this
* capacitor still let it fall to 28 % at ff, 1.98 V, -40 C
xkickinv_p kick_n kick VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickinv_n kick_n kick VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkickon kick_gate kick_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickoff kick_gate kick_n kickoff_mid VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrkickoff kickoff_mid VSSS VSSS sky130_fd_pr__res_high_po w=0.35 l=1900
xckick kick_gate VSSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xkick_p GP kick_gate VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick_v GV kick_gate VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_gp GP hold_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold_gv GV hold_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* supply dip re-arm
* dip_store keeps the supply of the last power-up pulse on its own well, and the wake pfet spends that
* charge on dip once vdds falls about an lvt threshold below it, so the re-arm draws nothing from vdds.
* With the check stack off, dip_low empties the timer node, and the low timer node clears the done latch
* as at power-up, so the next trip gives a whole pulse.
* the switch follows vdds until done rises, and the boost from done then lifts dip_store about 0.4 V
* above vdds at -40 c, because the wake pfet needs about 0.5 V there. At 125 c the surplus drains through
* the wake pfet into the check stack, which holds dip_low low meanwhile.
* the keeper is a pfet_01v8 so that dip_store sags under vdds at 125 c, where the lvt wake pfet would
* otherwise leak about a nanoampere at zero vsg
xdipswitch dip_store done VDDS dip_store sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdipboost dip_store done sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xdipkeep dip_store dip_store VDDS dip_store sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdip dip_store VSSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdipwake dip VDDS dip_store dip_store sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bleed for the wake pfet's leakage at 125 c
xdipbleed dip VSSS VSSS VSSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* check stack: takes the wake current while vdds is above about two vgs (about 1.15 V at -40 c and
* 1.0 V at 125 c), so a droop inside the supply range does not re-arm. dip_low is an inverter powered
* from dip and read from the stack's foot, because dip itself rests on that foot while the stack conducts.
xdipcheck dip VDDS dip_foot VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdipfoot dip_foot dip_foot VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiplow_p dip_low dip_foot dip dip_store sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdiplow_n dip_low dip_foot VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdipclear pu_timer dip_low VSSS VSSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* porn driver
xporn_p PORN done_buffer_n VDDS VDDS sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xporn_n PORN done_buffer_n VSSS VSSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads estimated until drawn
cw_sense_supply sense_supply VSSS 20f
cw_sense sense VSSS 10f
cw_emitter_a emitter_a VSSS 10f
cw_emitter_b emitter_b VSSS 10f
cw_emitter_n emitter_n VSSS 10f
cw_bias bias VSSS 5f
cw_tail tail VSSS 5f
cw_mirror mirror VSSS 5f
cw_stage stage VSSS 5f
cw_trip trip VSSS 5f
cw_clear CLEAR VSSS 30f
cw_pu_top pu_top VSSS 5f
cw_pu_timer pu_timer VSSS 10f
cw_pu_active pu_active VSSS 5f
cw_pu_half pu_half VSSS 10f
cw_pu_cross_n pu_cross_n VSSS 5f
cw_pu_cmp pu_cmp VSSS 5f
cw_pu_low pu_low VSSS 5f
cw_pu_hold pu_hold VSSS 5f
cw_pu_hold_n pu_hold_n VSSS 5f
cw_done done VSSS 10f
cw_done_buffer_n done_buffer_n VSSS 10f
cw_sense_off sense_off VSSS 20f
cw_rst_n rst_n VSSS 5f
cw_rst_top rst_top VSSS 5f
cw_rst_timer rst_timer VSSS 10f
cw_rst_active rst_active VSSS 5f
cw_rst_supply rst_supply VSSS 20f
cw_rst_half rst_half VSSS 10f
cw_rst_cross_n rst_cross_n VSSS 5f
cw_rst_cmp rst_cmp VSSS 5f
cw_rst_low rst_low VSSS 5f
cw_rst_hold rst_hold VSSS 5f
cw_rst_hold_n rst_hold_n VSSS 5f
cw_rst_done rst_done VSSS 5f
cw_hold_n hold_n VSSS 10f
cw_rst_kick_n rst_kick_n VSSS 5f
cw_kick kick VSSS 10f
cw_kick_n kick_n VSSS 5f
cw_rst RST VSSS 20f
cw_gp GP VSSS 20f
cw_gv GV VSSS 20f
cw_porn PORN VSSS 20f
cw_dip_store dip_store VSSS 5f
cw_dip dip VSSS 5f
cw_dip_foot dip_foot VSSS 5f
cw_dip_low dip_low VSSS 5f

.ends pg_por
