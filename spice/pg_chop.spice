* pg_chop: chopper clock phases, the ptat op-amp's input chopper and the ptat pair swap

.subckt pg_chop CHOP P1 P2 A B INP INN PH1 PH1_B PH2 PH2_B VDD VSS
* input buffer
* a 1 kohm source with 5 ns edges reaches the nor gates as one clean edge through two inverters
xbuf1_p chop_b CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf1_n chop_b CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbuf2_p chop_buf chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf2_n chop_buf chop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* break-before-make
* each nor takes the other phase from the far end of its driver chain, so a phase rises only once the
* other has fallen at the switch gates
xnor1_pa nor1_mid chop_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor1_pb ph1_set PH2 nor1_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor1_na ph1_set chop_buf VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor1_nb ph1_set PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor2_pa nor2_mid chop_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor2_pb ph2_set PH1 nor2_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnor2_na ph2_set chop_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnor2_nb ph2_set PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* phase drivers
* l = 0.5 in the first inverter keeps 0.4 to 0.8 ns between the phases at half supply (fast to slow)
xdel1_p ph1_d1 ph1_set VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdel1_n ph1_d1 ph1_set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv1a_p ph1_d2 ph1_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv1a_n ph1_d2 ph1_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv1b_p PH1_B ph1_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1b_n PH1_B ph1_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv1c_p PH1 PH1_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv1c_n PH1 PH1_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdel2_p ph2_d1 ph2_set VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdel2_n ph2_d1 ph2_set VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv2a_p ph2_d2 ph2_d1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2a_n ph2_d2 ph2_d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv2b_p PH2_B ph2_d2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv2b_n PH2_B ph2_d2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv2c_p PH2 PH2_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv2c_n PH2 PH2_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input chopper, ph1: inp on b, inn on a; ph2: inp on a, inn on b
* the op-amp's inputs are gates of several pF, so these carry no dc current and their charge lands on that
* capacitance (about 1 fC a device, of opposite sign in the two halves); transmission gates because a and b run 0.45 to 0.85 V over the
* corners, where the lvt nmos alone is near cut-off at ss, 1.62 V, -40 C
xin_p1_n INP PH1 B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_p1_p INP PH1_B B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n1_n INN PH1 A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n1_p INN PH1_B A VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p2_n INP PH2 A VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_p2_p INP PH2_B A VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n2_n INN PH2 B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n2_p INN PH2_B B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ptat pair swap, after the cascodes: p1 to a and p2 to b, or crossed
* make-before-break, each gate driven by the other phase's complement, so that the cascodes' 2 to 5 uA always has
* a path; the overlap shorts a to b for under 1 ns, and they sit within a millivolt of each other
* 2/0.15 and 4/0.35 drop 12 mV at slow, where a sits near 0.82 V and both devices are weakest, and 2 mV at
* fast; an off switch has only the op-amp's offset across it, so at 125 C it leaks through its junctions alone
xsw_1a_n P1 PH2_B A VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_1a_p P1 PH2 A VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_2b_n P2 PH2_B B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_2b_p P2 PH2 B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_1b_n P1 PH1_B B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_1b_p P1 PH1 B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_2a_n P2 PH1_B A VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_2a_p P2 PH1 A VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads, estimated until drawn
cwph1 PH1 VSS 30f
cwph1b PH1_B VSS 30f
cwph2 PH2 VSS 30f
cwph2b PH2_B VSS 30f
cwp1 P1 VSS 10f
cwp2 P2 VSS 10f
cwinp INP VSS 10f
cwinn INN VSS 10f
.ends pg_chop
