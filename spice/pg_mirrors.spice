* pg_mirrors: cascoded pmos mirrors of the core, cascode bias and op-amp bias

.subckt pg_mirrors GP GV P1 P2 C D IPO IREFO BIAS VDD VSS
* ptat mirror, gate line gp
* at a fixed current the copy error (gm/I) dvth falls as 1/l, so l = 18 (vov near 0.35 v) cuts the
* copies' and the pair's share of the temperature error about three times against l = 6;
* 20 fingers of 0.6 um, the unit that the ptat weight is counted in
xm1 n1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=18 nf=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 n2 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=18 nf=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3 n3 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=18 nf=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo no GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=18 nf=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
* ptat weight a = 21/20 of the reference, one unit finger more than the ptat output, to flatten iref over the box
xma na GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.6 l=18 nf=21 ad=3.654 as=3.654 pd=25.78 ps=25.78

* veb/r mirror, gate line gv
xmv nv GV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=18 nf=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmvo nvo GV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=18 nf=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascodes, w/l = 12 keeps their vsg near vth; p1 and p2 reach a and b through pg_chop's pair swap
xc1 P1 VCP n1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc2 P2 VCP n2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xc3 C VCP n3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xco IPO VCP no VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xca IREFO VCP na VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcv D VCP nv VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcvo IREFO VCP nvo VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* op-amp bias from a ptat copy of half weight
* left uncascoded so that a kick on gp alone restarts it after a long hold, with vcp at vdd
xmb nb GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=18 nf=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 300 kohm at the drawable w = 0.35; with gp pulled low it holds the bias to three times its live value, which the op-amps' loads can carry
xrb nb BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=308.3
* 1 pF on the copy's drain puts a pole near 0.5 MHz in the op-amps' tail current, which otherwise follows gp at
* once and peaked the ptat loop's closed-loop response 2.5 times (8 dB) near 400 khz at slow; with it 1.33 times.
* 2 pF or more slows the bias at the release of the kick and deepens the dip on the 10 us ramp
xcnb nb VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xnb BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wide-swing cascode bias: the diode runs at four times the mirrors' current density, for about twice their overdrive,
* so its l follows theirs
xpcb VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=18 ad=0.435 as=0.435 pd=3.58 ps=3.58
xncb VCP BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire loads, estimated until drawn
cwgp GP VSS 60f
cwgv GV VSS 30f
cwvcp VCP VSS 40f
cwbias BIAS VSS 30f
cwipo IPO VSS 20f
cwiref IREFO VSS 25f
.ends pg_mirrors
