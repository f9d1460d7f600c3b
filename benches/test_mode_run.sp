polar_gauge test_mode_run: power-up with trst_n high, then ptat, reference and hold shifted in through the controller
.include ../spice/pg_ota.spice
.include ../spice/polar_gauge.spice

* gear: trapezoidal integration rings in the 0 V ammeters and reads as supply current
.option method=gear

.param tptat=60u
.param tref=100u
.param thold=140u
.param tstop=180u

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

* tester words: ptat to test, reference to test, hold
xword_ptat tck_1 0 tdi_1 0 tld_1 0 tester_word t0={tptat} m0=1
xword_ref tck_2 tck_1 tdi_2 tdi_1 tld_2 tld_1 tester_word t0={tref} m1=1
xword_hold tck_src tck_2 tdi_src tdi_2 tld_src tld_2 tester_word t0={thold} m1=1 m0=1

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

.csparam tptat={tptat}
.csparam tref={tref}
.csparam thold={thold}
.csparam tstop={tstop}
.csparam half={vdd/2}

.control
set numdgt=10
save vtester#branch vadc_ptat#branch vadc_ref#branch rst tm_ptat tm_ref porn
tran 50n $&tstop 0 200n uic

* each routing edge must follow the load edge of its own word, 800 ns into it
* a failed measure keeps its old value, so every event starts at -1
let t_porn = -1
let t_ptat_on = -1
let t_ptat_off = -1
let t_ref_on = -1
let t_hold = -1
meas tran t_porn when v(porn)=$&half rise=1
meas tran t_ptat_on when v(tm_ptat)=$&half rise=1
meas tran t_ptat_off when v(tm_ptat)=$&half fall=1
meas tran t_ref_on when v(tm_ref)=$&half rise=1
meas tran t_hold when v(rst)=$&half rise=1
let late = 1.2u
if t_porn < 0 or t_porn > tptat
  echo error: porn did not rise before the first word
  quit 1
end
if t_ptat_on < tptat or t_ptat_on > tptat + late
  echo error: tm_ptat did not follow its word
  quit 1
end
if t_ptat_off < tref or t_ptat_off > tref + late or t_ref_on < tref or t_ref_on > tref + late
  echo error: tm_ptat and tm_ref did not follow the reference word
  quit 1
end
if t_hold < thold or t_hold > thold + late
  echo error: rst did not follow the hold word
  quit 1
end

* power-up: rst held low, and both outputs live on their own pins before the first word
let t_own = tptat - 10u
meas tran rst_high max v(rst) from=0 to=$&tptat
meas tran rst_low min v(rst) from=0 to=$&tptat
meas tran own_ptat avg i(vadc_ptat) from=$&t_own to=$&tptat
meas tran own_ref avg i(vadc_ref) from=$&t_own to=$&tptat

* each output on test, the last 10 us before the next word
let t_ptat_read = tref - 10u
let t_ref_read = thold - 10u
meas tran test_ptat avg i(vtester) from=$&t_ptat_read to=$&tref
meas tran test_ref avg i(vtester) from=$&t_ref_read to=$&thold

* hold: reference routed to test, ptat on its own pin
let t_hold_read = tstop - 10u
let hold_current = abs(i(vtester))
let hold_ptat = abs(i(vadc_ptat))
meas tran hold_test max hold_current from=$&t_hold_read to=$&tstop
meas tran hold_own max hold_ptat from=$&t_hold_read to=$&tstop

let rst_powerup_v = max(abs(rst_high), abs(rst_low))
let iref_up_ua = abs(own_ref)*1e6
let ptat_match_pct = 100*abs(test_ptat - own_ptat)/abs(own_ptat)
let ref_match_pct = 100*abs(test_ref - own_ref)/abs(own_ref)
let hold_na = 1e9*max(hold_test, hold_own)
print rst_powerup_v iref_up_ua ptat_match_pct ref_match_pct hold_na
.endc

.end
