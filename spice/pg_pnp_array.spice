* pg_pnp_array: 2:16 vertical pnp core of the PTAT loop

.subckt pg_pnp_array EA EB EC VSS
* q1, two units about the array centre, which cuts the pair's random delta veb by about sqrt 2
xq1a VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40

* q2, sixteen around q1, so the ratio stays 8
* one instance a unit, so that each draws its own mismatch
xq2a VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2i VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2j VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2k VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2l VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2m VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2n VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2o VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2p VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40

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
xd16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd17 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd18 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd19 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd20 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
xd21 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pg_pnp_array
