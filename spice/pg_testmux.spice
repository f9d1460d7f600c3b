.subckt pg_testmux IPO IREFO IPTAT IREF TEST TM_PTAT TM_REF VDD VSS

* select inverters
* minimum devices, since they only hold a static level on the switch gates
xptat_inv_p ptat_b TM_PTAT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xptat_inv_n ptat_b TM_PTAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_inv_p ref_b TM_REF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_inv_n ref_b TM_REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ptat to its own pin
* lvt pmos w=8 carries pins near 1.0 v, where body effect cuts the nmos off, and drops under 20 mV at 5 uA slow cold.
* lvt nmos w=4 carries the low pins. all four switches are alike, so the test pin sees either output through the same device.
xptat_own_n IPO ptat_b IPTAT VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptat_own_p IPO TM_PTAT IPTAT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ptat to the test pin
xptat_test_n IPO TM_PTAT TEST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptat_test_p IPO ptat_b TEST VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference to its own pin
xref_own_n IREFO ref_b IREF VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_own_p IREFO TM_REF IREF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reference to the test pin
xref_test_n IREFO TM_REF TEST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_test_p IREFO ref_b TEST VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire loads estimated until drawn
cw_ipo IPO VSS 10f
cw_irefo IREFO VSS 10f
cw_iptat IPTAT VSS 15f
cw_iref IREF VSS 15f
cw_test TEST VSS 20f
cw_tm_ptat TM_PTAT VSS 5f
cw_tm_ref TM_REF VSS 5f
cw_ptat_b ptat_b VSS 3f
cw_ref_b ref_b VSS 3f

.ends
