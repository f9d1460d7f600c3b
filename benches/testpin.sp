polar_gauge testpin: each output on the test pin from 0.3 to 1.0 V against its own pin at 0.6 V
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

* supply, 0 to vdd in 10 us through 10 ohm
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
vdds vdd vdds 0
vsss vsss 0 0

* selections through 10 kohm with 10 ns edges: own pins to 60 us, ptat on test to 120 us, reference on test to 180 us
vsel_ptat tm_ptat_src 0 pwl(0 0 60u 0 60.01u {vdd} 120u {vdd} 120.01u 0)
rtm_ptat tm_ptat_src tm_ptat 10k
vsel_ref tm_ref_src 0 pwl(0 0 120u 0 120.01u {vdd})
rtm_ref tm_ref_src tm_ref 10k
vrst rst_src 0 0
rrst rst_src rst 10k
cporn porn 0 20f

* adc inputs at 0.6 V
cpin_ptat iptat 0 2p
rpin_ptat iptat adc_ptat 10k
vadc_ptat adc_ptat 0 0.6
cpin_ref iref 0 2p
rpin_ref iref adc_ref 10k
vadc_ref adc_ref 0 0.6

* tester force on test through 100 ohm: 0.6 V, then 0.3, 0.65 and 1.0 V for each selection, 20 us a step
vtester tester 0 pwl(0 0.6 60u 0.6 60.1u 0.3 80u 0.3 80.1u 0.65 100u 0.65 100.1u 1.0
+ 120u 1.0 120.1u 0.3 140u 0.3 140.1u 0.65 160u 0.65 160.1u 1.0 180u 1.0)
rpin_test test tester 100
cpin_test test 0 5p

* chop held low through 10 kohm, the static mode
vchop chop_src 0 0
rchop chop_src chop 10k

xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge

.tran 50n 180u 0 200n uic
.save i(vadc_ptat) i(vadc_ref) i(vtester) v(test)

* own pins at 0.6 V
.meas tran own_ptat avg i(vadc_ptat) from=50u to=60u
.meas tran own_ref avg i(vadc_ref) from=50u to=60u

* test pin, the last 5 us of each step
.meas tran test_ptat_lo avg i(vtester) from=75u to=80u
.meas tran test_ptat_mid avg i(vtester) from=95u to=100u
.meas tran test_ptat_hi avg i(vtester) from=115u to=120u
.meas tran test_ref_lo avg i(vtester) from=135u to=140u
.meas tran test_ref_mid avg i(vtester) from=155u to=160u
.meas tran test_ref_hi avg i(vtester) from=175u to=180u
.meas tran vtest_lo avg v(test) from=135u to=140u
.meas tran vtest_hi avg v(test) from=175u to=180u

* test-pin current against the same output into its own pin
.meas tran err_ptat_lo param='abs(test_ptat_lo-own_ptat)/own_ptat'
.meas tran err_ptat_mid param='abs(test_ptat_mid-own_ptat)/own_ptat'
.meas tran err_ptat_hi param='abs(test_ptat_hi-own_ptat)/own_ptat'
.meas tran err_ref_lo param='abs(test_ref_lo-own_ref)/own_ref'
.meas tran err_ref_mid param='abs(test_ref_mid-own_ref)/own_ref'
.meas tran err_ref_hi param='abs(test_ref_hi-own_ref)/own_ref'
.meas tran match_pct param='100*max(max(max(err_ptat_lo,err_ptat_mid),max(err_ptat_hi,err_ref_lo)),max(err_ref_mid,err_ref_hi))'
.end
