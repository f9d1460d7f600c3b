polar_gauge rst_release: core held by rst for a long hold, then released with the reference on the test pin
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

.param hold=100m
.param trelease={50u+hold}
.param tstop={trelease+120u}

* supply, 0 to vdd in 10 us through 10 ohm
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
vdds vdd vdds 0
vsss vsss 0 0

* hold mode from 50 us (tm_ref and rst high), then rst released: the reference to test mode
vrst rst_src 0 pwl(0 0 50u 0 50.01u {vdd} {trelease} {vdd} {trelease+10n} 0)
rrst rst_src rst 10k
vsel_ref tm_ref_src 0 pwl(0 0 50u 0 50.01u {vdd})
rtm_ref tm_ref_src tm_ref 10k
vsel_ptat tm_ptat_src 0 0
rtm_ptat tm_ptat_src tm_ptat 10k
cporn porn 0 20f

* adc inputs at 0.6 V and the tester on test
cpin_ptat iptat 0 2p
rpin_ptat iptat adc_ptat 10k
vadc_ptat adc_ptat 0 0.6
cpin_ref iref 0 2p
rpin_ref iref adc_ref 10k
vadc_ref adc_ref 0 0.6
rpin_test test tester 100
cpin_test test 0 5p
vtester tester 0 0.6

* chop held low through 10 kohm, the static mode
vchop chop_src 0 0
rchop chop_src chop 10k

xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge

.tran 50n {tstop} 0 2u uic
.save i(vtester) i(vadc_ptat) v(xdut.xmir.vcp) v(vdd)

* the hold must have stopped the core, and the cascode gate drifted towards vdd
.meas tran held_ua avg i(vtester) from={trelease-20u} to={trelease}
.meas tran vcp_held find v(xdut.xmir.vcp) at={trelease}

* after the release: reference on test, ptat on its own pin
.meas tran rst_iref_ua_a avg i(vtester) from={trelease+110u} to={trelease+120u}
.meas tran rst_iptat_a avg i(vadc_ptat) from={trelease+110u} to={trelease+120u}
.meas tran ref_max max i(vtester) from={trelease+20u} to={trelease+120u}
.meas tran ref_min min i(vtester) from={trelease+20u} to={trelease+120u}
.meas tran ptat_max max i(vadc_ptat) from={trelease+20u} to={trelease+120u}
.meas tran ptat_min min i(vadc_ptat) from={trelease+20u} to={trelease+120u}
.meas tran rst_iref_ua param='rst_iref_ua_a*1e6'
.meas tran rst_settle_err_pct param='100*max(max(abs(ref_max-rst_iref_ua_a),abs(ref_min-rst_iref_ua_a))/rst_iref_ua_a,max(abs(ptat_max-rst_iptat_a),abs(ptat_min-rst_iptat_a))/rst_iptat_a)'
.end
