polar_gauge startup: supply ramp from zero, settling and start-up path current
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

.param ramp=10u

* cycle=1 runs a power-down first: 0 to vdd in 10 us, settled, down to 0 V over fall, and off for off
* before the ramp, so the ramp finds whatever charge the fall left in the core
.param cycle=0
.param fall=1m
.param off=20u
.param before={cycle*(10u+100u+fall+off)}

* chop=1 runs chop from the end of the ramp
* the mode is written into startup.dat, because signoff sets SIGNOFF_CHOP only for a row that sets chop
.param chop=0
.csparam chopped={chop}

.param tstop={before+ramp+120u}

* supply ramp through 10 ohm, after the power-down in series with it; the start-up path's rails through 0 V ammeters
vdown vsrc vramp pwl(0 0 10u {cycle*vdd} 110u {cycle*vdd} {110u+fall} 0)
vsup vramp 0 pwl(0 0 {ramp} {vdd}) td={before}
rsup vsrc vdd 10
vdds vdd vdds 0
vsss vsss 0 0

* test controls held low through 10 kohm
vtm tm_src 0 0
rtm_ptat tm_src tm_ptat 10k
rtm_ref tm_src tm_ref 10k
rrst tm_src rst 10k
cporn porn 0 20f

* adc inputs and tester pin
cpin_ptat iptat 0 2p
rpin_ptat iptat adc_ptat 10k
vadc_ptat adc_ptat 0 0.6
cpin_ref iref 0 2p
rpin_ref iref adc_ref 10k
vadc_ref adc_ref 0 0.6
cpin_test test 0 5p
rpin_test test tester 100
vtester tester 0 0.6

* time origin for the measurement
vt0 t0 0 {before+ramp}

* chop held low through 10 kohm (static), or at 50 khz with 5 ns edges through 1 kohm
* at chop=0 the pulse's first edge lies a second past the end of the run, so the source stays at 0 V
* the clock starts 2.5 us after the ramp, since an edge on the ramp's corner or on the last time point
* stopped the 1 ms run with a time step too small
vchop chop_src 0 pulse(0 {chop*vdd} {before+ramp+2.5u+1-chop} 5n 5n 9.995u 20u)
rchop chop_src chop {10k-9k*chop}

xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge

.tran 50n {tstop} 0 100n uic
.save i(vadc_ptat) i(vadc_ref) i(vdds) i(vsss) i(vsup) v(t0) v(vdds) v(xdut.xpor.kick) v(chop)

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
run
let iptat = i(vadc_ptat)
let iref = i(vadc_ref)
let ivdds = i(vdds)
let ivsss = i(vsss)
let isup = -i(vsup)
let chop_mode = chopped + 0*time
wrdata startup.dat iptat iref ivdds ivsss v(t0) isup v(chop) chop_mode

* least reference current once the kick has let go, against its final value
let kick_edge = v(xdut.xpor.kick) - 0.5*v(vdds)
meas tran t_release when kick_edge=0 fall=last
let t_last = time[length(time)-1] - 10u
meas tran iref_least min i(vadc_ref) from=$&t_release
meas tran iref_last avg i(vadc_ref) from=$&t_last
let iref_dip_pct = 100*iref_least/iref_last
set numdgt=8
print iref_dip_pct
.endc
.end
