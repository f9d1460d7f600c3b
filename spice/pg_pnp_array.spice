* pg_pnp_array: 1:8 vertical pnp core of the PTAT loop

.subckt pg_pnp_array EA EB EC VSS
* q1, centre of the 3x3
xq1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40

* q2, the eight around q1, one instance each so that each draws its own mismatch
xq2a VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40

* q3, in the ring, west middle
xq3 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring, emitters at VSS
xd01 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd02 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd03 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd04 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd05 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd06 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd07 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd08 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd09 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pg_pnp_array
