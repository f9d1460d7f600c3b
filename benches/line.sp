polar_gauge line: start-up at 1.62 V, then a slow supply ramp to 1.98 V
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

* the bench sweeps its own supply: 1.62 V from zero in 10 us, then to 1.98 V from 100 us to 300 us
vsup vsrc 0 pwl(0 0 10u 1.62 100u 1.62 300u 1.98)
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

* chop held low through 10 kohm, the static mode
vchop chop_src 0 0
rchop chop_src chop 10k

xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge

.tran 50n 400u 0 200n uic
.save i(vadc_ref) i(vadc_ptat) v(vdd)
.meas tran iref_low avg i(vadc_ref) from=80u to=100u
.meas tran iref_high avg i(vadc_ref) from=380u to=400u
.meas tran vdd_low avg v(vdd) from=80u to=100u
.meas tran vdd_high avg v(vdd) from=380u to=400u
.meas tran iref_shift_pct param='100*abs(iref_high-iref_low)/iref_low'
.end
