polar_gauge chop: power-up from zero with chop running at 50 kHz, outputs averaged over whole periods
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

* compare=1 adds a second power-up of the same instance with chop held low, for the supply current
* that the chopper adds
.param compare=0
.csparam compare_held={compare}

* supply, 0 to vdd in 10 us through 10 ohm
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
vdds vdd vdds 0
vsss vsss 0 0

* test controls held low through 10 kohm
vtm tm_src 0 0
rtm_ptat tm_src tm_ptat 10k
rtm_ref tm_src tm_ref 10k
rrst tm_src rst 10k
cporn porn 0 20f

* adc inputs: 10 kohm into 0.6 V with 2 pF at the pin; the tester holds test at 0.6 V
cpin_ptat iptat 0 2p
rpin_ptat iptat adc_ptat 10k
vadc_ptat adc_ptat 0 0.6
cpin_ref iref 0 2p
rpin_ref iref adc_ref 10k
vadc_ref adc_ref 0 0.6
cpin_test test 0 5p
rpin_test test tester 100
vtester tester 0 0.6

* chop at 50 kHz from the supply's end, 5 ns edges through 1 kohm; rising edges at 10 us + k 20 us
vchop chop_src 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
rchop chop_src chop 1k

xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge

.save i(vadc_ptat) i(vadc_ref) i(vsup) v(xdut.a) v(xdut.b)

.control
set num_threads=1
set numdgt=8
tran 5n 110u 0 20n uic
set chopped = $curplot
set wr_singlescale
set wr_vecnames
let iptat = i(vadc_ptat)
let iref = i(vadc_ref)
wrdata chop_wave.dat iptat iref

* two whole periods, rising edge to rising edge
meas tran iptat_a avg i(vadc_ptat) from=70u to=110u
meas tran iref_a avg i(vadc_ref) from=70u to=110u
meas tran isup_a avg i(vsup) from=70u to=110u
let vba = v(xdut.b)-v(xdut.a)
meas tran vos_a avg vba from=70u to=110u
let iptat_ua = iptat_a*1e6
let iref_ua = iref_a*1e6
let vos_avg_mv = vos_a*1e3
print iptat_ua iref_ua vos_avg_mv

* ripple over the last whole period, chop high (crossed) from 90 us and low (straight) from 100 us
meas tran ptat_hi avg i(vadc_ptat) from=90u to=100u
meas tran ptat_lo avg i(vadc_ptat) from=100u to=110u
meas tran ref_hi avg i(vadc_ref) from=90u to=100u
meas tran ref_lo avg i(vadc_ref) from=100u to=110u
meas tran ptat_max max i(vadc_ptat) from=90u to=110u
meas tran ptat_min min i(vadc_ptat) from=90u to=110u
meas tran ref_max max i(vadc_ref) from=90u to=110u
meas tran ref_min min i(vadc_ref) from=90u to=110u
let ptat_period = (ptat_hi+ptat_lo)/2
let ref_period = (ref_hi+ref_lo)/2
let ptat_step_pct = 100*(ptat_hi-ptat_lo)/ptat_period
let ref_step_pct = 100*(ref_hi-ref_lo)/ref_period
let ptat_ripple_pct = 100*(ptat_max-ptat_min)/ptat_period
let ref_ripple_pct = 100*(ref_max-ref_min)/ref_period
print ptat_step_pct ref_step_pct ptat_ripple_pct ref_ripple_pct

* the same instance and draw again, chop held low, over the same two periods
if compare_held > 0
  alter @vchop[pulse] = [ 0 0 10u 5n 5n 9.995u 20u ]
  tran 5n 110u 0 20n uic
  meas tran isup_held avg i(vsup) from=70u to=110u
  let chop_supply_ua = 1e6*(isup_held - {$chopped}.isup_a)
  print chop_supply_ua
end
.endc
.end
