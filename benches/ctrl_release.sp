polar_gauge ctrl_release: hold shifted in through the controller, then released with the reference routed to test
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

.param thold=40u
.param trelease_word=80u
.param tstop={trelease_word+121u}

* one tester word: 9 tck cycles at 10 MHz, key 10110 and the mode msb first on tdi, tld over the 9th edge
* each pin is a pair of terminals so that words stack in series on one source
.subckt tester_word tck_p tck_n tdi_p tdi_n tld_p tld_n t0=1u m2=0 m1=0 m0=0
vtck tck_p tck_n pulse(0 {vdd} {t0} 5n 5n 45n 100n 9)
vtdi tdi_p tdi_n pwl(0 0 {t0-50n} 0 {t0-45n} {vdd} {t0+50n} {vdd} {t0+55n} 0 {t0+150n} 0 {t0+155n} {vdd}
+ {t0+350n} {vdd} {t0+355n} 0 {t0+450n} 0 {t0+455n} {m2*vdd} {t0+550n} {m2*vdd} {t0+555n} {m1*vdd}
+ {t0+650n} {m1*vdd} {t0+655n} {m0*vdd} {t0+750n} {m0*vdd} {t0+755n} 0)
vtld tld_p tld_n pwl(0 0 {t0+750n} 0 {t0+755n} {vdd} {t0+850n} {vdd} {t0+855n} 0)
.ends tester_word

* supply, 0 to vdd in 10 us through 10 ohm
vsup vsrc 0 pwl(0 0 10u {vdd})
rsup vsrc vdd 10
vdds vdd vdds 0
vsss vsss 0 0

* tester words: hold, then the release to reference on test
xword_hold tck_1 0 tdi_1 0 tld_1 0 tester_word t0={thold} m1=1 m0=1
xword_release tck_src tck_1 tdi_src tdi_1 tld_src tld_1 tester_word t0={trelease_word} m1=1

* tester pins through 100 ohm into 5 pF
* trst_n stays high, so only porn can reset the controller
vtrst trst_src 0 {vdd}
rtck tck_src tck 100
ctck tck 0 5p
rtdi tdi_src tdi 100
ctdi tdi 0 5p
rtld tld_src tld 100
ctld tld 0 5p
rtrst trst_src trst_n 100
ctrst trst_n 0 5p
cporn porn 0 20f

* controller
* the input bridges switch at exactly half the supply, because a window between in_low and in_high
* passes a slow edge through x and clocks the controller twice
ain [tck tdi tld trst_n porn] [tck_d tdi_d tld_d trst_n_d porn_d] ctrl_in
.model ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
actrl [tck_d tdi_d tld_d trst_n_d porn_d] [tm_ptat_d tm_ref_d rst_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/pg_test_ctrl.vvp"]
* an unknown output drives its pin to half the supply
aout [tm_ptat_d tm_ref_d rst_d] [tm_ptat_o tm_ref_o rst_o] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
rtm_ptat tm_ptat_o tm_ptat 10k
rtm_ref tm_ref_o tm_ref 10k
rrst rst_o rst 10k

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

.csparam thold={thold}
.csparam trelease_word={trelease_word}
.csparam tstop={tstop}
.csparam half={vdd/2}

.control
set numdgt=10
save vtester#branch tm_ref porn rst
tran 50n $&tstop 0 200n uic

* rst must rise at the hold word's load edge and fall at the release word's, 800 ns into each
* a failed measure keeps its old value, so every event starts at -1
let t_hold = -1
let t_release = -1
meas tran t_hold when v(rst)=$&half rise=1
meas tran t_release when v(rst)=$&half fall=1
let late = 1.2u
if t_hold < thold or t_hold > thold + late
  echo error: rst did not follow the hold word
  quit 1
end
if t_release < trelease_word or t_release > trelease_word + late
  echo error: rst did not follow the release word
  quit 1
end

* test-pin current while rst holds the core, printed for the record (test_mode_run judges the hold)
let t_held = trelease_word - 10u
meas tran held_a avg i(vtester) from=$&t_held to=$&trelease_word

* from the release word to the end: tm_ref stays high and porn never resets the controller
meas tran tm_ref_min_v min v(tm_ref) from=$&trelease_word to=$&tstop
meas tran porn_min_v min v(porn) from=$&trelease_word to=$&tstop

* reference on test from 20 us after rst falls, against the mean of the last 10 us
let t_settled = t_release + 20u
let t_final = tstop - 10u
meas tran final_a avg i(vtester) from=$&t_final to=$&tstop
meas tran settled_max max i(vtester) from=$&t_settled to=$&tstop
meas tran settled_min min i(vtester) from=$&t_settled to=$&tstop

let held_ua = abs(held_a)*1e6
let release_iref_ua = abs(final_a)*1e6
let release_settle_err_pct = 100*max(abs(settled_max - final_a), abs(settled_min - final_a))/abs(final_a)
print held_ua tm_ref_min_v porn_min_v release_iref_ua release_settle_err_pct
.endc

.end
