pg_pnp_array: emitter voltages with 2.5 uA into Q1 (two units) and into Q2 (sixteen units)

xdut ea eb ec 0 pg_pnp_array

* emitter currents
iea 0 ea 2.5u
ieb 0 eb 2.5u
iec 0 ec 2.5u

* absolute temperature
btk tk 0 v=temper+273.15

.control
set num_threads=1
op
let veb_q1_mv = v(ea)*1e3
let veb_q3_mv = v(ec)*1e3
let dveb_mv = (v(ea) - v(eb))*1e3
let dveb_per_k_uv = (v(ea) - v(eb))*1e6/v(tk)
set numdgt=12
print veb_q1_mv veb_q3_mv dveb_mv dveb_per_k_uv
.endc

.end
