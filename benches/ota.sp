polar_gauge ota: both op-amps in unity gain at the emitter common mode, input offset
.include ../spice/pg_ota.spice

vsup vsrc 0 {vdd}
rsup vsrc vdd 10

* bias line as pg_mirrors makes it: a half-weight ptat copy into the nmos diode
bbias vdd bias i=1.25e-6*(temper+273.15)/300.15
xnb bias bias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* emitter node of the core: 0.70 V at 27 C, falling 1.84 mV/K
bcm cm 0 v=0.704-1.84e-3*(temper-27)
rcm_p cm inp_p 10k
rcm_v cm inp_v 10k

* each op-amp's output fed back to its inverting input, with its gate line's load
xotap inp_p out_p out_p bias vdd 0 pg_ota_ptat
cload_p out_p vdd 4p
xotav inp_v out_v out_v bias vdd 0 pg_ota_veb
cload_v out_v vdd 2p

.control
op
let vos_p_mv = 1e3*(v(inp_p)-v(out_p))
let vos_v_mv = 1e3*(v(inp_v)-v(out_v))
let vcm_v = v(cm)
set numdgt=8
print vos_p_mv vos_v_mv vcm_v
.endc
.end
