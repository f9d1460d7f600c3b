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
* output chopper held in its chop-low state
xotap inp_p out_p out_p bias vdd 0 vdd 0 0 vdd pg_ota_ptat
cload_p out_p vdd 4p
xotav inp_v out_v out_v bias vdd 0 0 pg_ota_veb
cload_v out_v vdd 2p

.control
set num_threads=1
op
let vos_p_mv = 1e3*(v(inp_p)-v(out_p))
let vos_v_mv = 1e3*(v(inp_v)-v(out_v))
let vcm_v = v(cm)
set numdgt=8
print vos_p_mv vos_v_mv vcm_v

* the same offsets over temperature into ota_temp.dat, for the yield record; this comes after the
* figures above because option temp overrides the corner's temperature for the rest of the run
set wr_singlescale
set wr_vecnames
setplot new
set table = $curplot
let temp = vector(14)
let vos_p = vector(14)
let vos_v = vector(14)
let row = 0
foreach t -40 -25 -10 0 10 20 27 35 50 65 80 95 110 125
  option temp=$t
  op
  let {$table}.temp[{$table}.row] = $t
  let {$table}.vos_p[{$table}.row] = v(inp_p) - v(out_p)
  let {$table}.vos_v[{$table}.row] = v(inp_v) - v(out_v)
  let {$table}.row = {$table}.row + 1
  destroy $curplot
end
setplot $table
setscale temp
wrdata ota_temp.dat vos_p vos_v
.endc
.end
