polar_gauge brownout: settled core, supply dip, recovery against the values before the dip
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

.param depth=0
.param length=10u
.param tdip=100u
.param edge=1u
.param treturn={tdip+edge+length+edge}
.param tstop={treturn+120u}

* supply, 0 to vdd in 10 us through 10 ohm, then the dip with 1 us edges; vdds is tied to vdd
vsup vsrc 0 pwl(0 0 10u {vdd} {tdip} {vdd} {tdip+edge} {depth} {tdip+edge+length} {depth} {treturn} {vdd})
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

* chop held low through 10 kohm, the static mode
vchop chop_src 0 0
rchop chop_src chop 10k

xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge

.tran 50n {tstop} 0 100n uic
.save i(vadc_ptat) i(vadc_ref) v(vdd) v(xdut.xpor.kick)

* settled before the dip
.meas tran iptat_before avg i(vadc_ptat) from={tdip-20u} to={tdip}
.meas tran iref_before avg i(vadc_ref) from={tdip-20u} to={tdip}

* from 20 us after the return to the end
.meas tran iptat_max max i(vadc_ptat) from={treturn+20u} to={tstop}
.meas tran iptat_min min i(vadc_ptat) from={treturn+20u} to={tstop}
.meas tran iref_max max i(vadc_ref) from={treturn+20u} to={tstop}
.meas tran iref_min min i(vadc_ref) from={treturn+20u} to={tstop}
.meas tran iref_final avg i(vadc_ref) from={tstop-10u} to={tstop}
.meas tran vdd_least min v(vdd) from={tdip} to={treturn}

* kick time after the return: a re-armed pg_por gives a whole power-up pulse
.meas tran kick_s integ par('v(xdut.xpor.kick) > 0.5*v(vdd)') from={treturn} to={tstop}

.meas tran ptat_err_pct param='100*max(abs(iptat_max-iptat_before),abs(iptat_min-iptat_before))/iptat_before'
.meas tran ref_err_pct param='100*max(abs(iref_max-iref_before),abs(iref_min-iref_before))/iref_before'
.meas tran dip_err_pct param='max(ptat_err_pct,ref_err_pct)'
.meas tran iref_ua param='iref_final*1e6'
.meas tran iref_before_ua param='iref_before*1e6'
.meas tran kick_us param='kick_s*1e6'
.end
