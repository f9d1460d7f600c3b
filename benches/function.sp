polar_gauge function: power-up from zero, outputs into the adc inputs
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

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

* absolute temperature, for the slope
btk tk 0 v=temper+273.15

* chop held through 10 kohm: low, the static mode of the locked rows, or high (chop=1), the other static state
.param chop=0
vchop chop_src 0 {chop*vdd}
rchop chop_src chop 10k

xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge

.tran 20n 100u 0 100n uic
.meas tran iptat_a avg i(vadc_ptat) from=80u to=100u
.meas tran iref_a avg i(vadc_ref) from=80u to=100u
.meas tran p_w avg par('-v(vdd)*i(vsup)') from=80u to=100u
.meas tran tk_k avg v(tk) from=80u to=100u
.meas tran iptat_ua param='iptat_a*1e6'
.meas tran iref_ua param='iref_a*1e6'
.meas tran iptat_per_k_na param='iptat_a*1e9/tk_k'
.meas tran ratio param='iref_a/iptat_a'
.meas tran p_uw param='p_w*1e6'

* op-amp input offsets as the loops hold them
.meas tran vos_p_v avg par('v(xdut.b)-v(xdut.a)') from=80u to=100u
.meas tran vos_v_v avg par('v(xdut.d)-v(xdut.c)') from=80u to=100u
.meas tran emitter_a_v avg v(xdut.a) from=80u to=100u
.meas tran vos_p_mv param='abs(vos_p_v)*1e3'

* pnp pair and r1 voltages, for the ptat slope against k ln 8 / (q r1)
.meas tran dveb_v avg par('v(xdut.a)-v(xdut.eb)') from=80u to=100u
.meas tran vr1_v avg par('v(xdut.b)-v(xdut.eb)') from=80u to=100u
.end
