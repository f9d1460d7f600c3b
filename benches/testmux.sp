* pg_testmux routing, on-switch drop and off-switch leakage

xdut ipo irefo iptat iref test tm_ptat tm_ref vdd 0 pg_testmux

* supply
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 10

* output mirrors as norton sources
iptat_mirror 0 ptat_mirror pwl(0 0 5u 2.5u)
rptat_mirror ptat_mirror 0 100meg
vam_ipo ptat_mirror ipo 0
iref_mirror 0 ref_mirror pwl(0 0 5u 5u)
rref_mirror ref_mirror 0 100meg
vam_irefo ref_mirror irefo 0

* test mode selects
vtm_ptat tm_ptat_drive 0 pwl(0 0 25u 0 25.01u {vdd} 45u {vdd} 45.01u 0 65u 0 65.01u {vdd})
rtm_ptat tm_ptat_drive tm_ptat 1k
vtm_ref tm_ref_drive 0 pwl(0 0 45u 0 45.01u {vdd})
rtm_ref tm_ref_drive tm_ref 1k

* pins, 5 us a step
* selected pins step through 1.0, 0.8 and 0.3 v while every unselected pin sits at 0.6 v.
* the 1.0 v steps are split between the two outputs so that each off switch sees 0.4 v alone on one ammeter.
vpin_iptat iptat_force 0 pwl(0 1.0 10u 1.0 10.05u 0.6 15u 0.6 15.05u 0.8 20u 0.8 20.05u 0.3 25u 0.3 25.05u 0.6
+ 45u 0.6 45.05u 1.0 50u 1.0 50.05u 0.6 55u 0.6 55.05u 0.8 60u 0.8 60.05u 0.3 65u 0.3 65.05u 0.6)
vam_iptat iptat iptat_force 0
vpin_iref iref_force 0 pwl(0 0.6 10u 0.6 10.05u 1.0 15u 1.0 15.05u 0.8 20u 0.8 20.05u 0.3 25u 0.3 25.05u 0.6
+ 30u 0.6 30.05u 1.0 35u 1.0 35.05u 0.8 40u 0.8 40.05u 0.3 45u 0.3 45.05u 0.6)
vam_iref iref iref_force 0
vpin_test test_force 0 pwl(0 0.6 25u 0.6 25.05u 1.0 30u 1.0 30.05u 0.6 35u 0.6 35.05u 0.8 40u 0.8 40.05u 0.3
+ 45u 0.3 45.05u 0.6 50u 0.6 50.05u 1.0 55u 1.0 55.05u 0.8 60u 0.8 60.05u 0.3 65u 0.3 65.05u 1.0
+ 70u 1.0 70.05u 0.8 75u 0.8 75.05u 0.3)
vam_test test test_force 0

* trapezoidal integration rings in the ammeter currents after each pin step and reads as up to 0.2 % routing error
* that does not decay within a step, so gear is used.
.options method=gear

.control
set num_threads=1
save v(ipo) v(irefo) v(iptat) v(iref) v(test) v(tm_ptat) v(tm_ref) v(vdd)
+ i(vam_ipo) i(vam_irefo) i(vam_iptat) i(vam_iref) i(vam_test)
tran 10n 80u uic

* which pin each output is on
let on_test_ptat = v(tm_ptat) gt 0.5*v(vdd)
let on_test_ref = v(tm_ref) gt 0.5*v(vdd)
let shared = on_test_ptat*on_test_ref

* on-switch drop
let drop_ptat = abs(v(ipo) - on_test_ptat*v(test) - (1 - on_test_ptat)*v(iptat))
let drop_ref = abs(v(irefo) - on_test_ref*v(test) - (1 - on_test_ref)*v(iref))
let drop = drop_ptat + (drop_ref gt drop_ptat)*(drop_ref - drop_ptat)

* routing error against the current entering the mux
let err_ptat = abs(on_test_ptat*i(vam_test) + (1 - on_test_ptat)*i(vam_iptat) - i(vam_ipo))/2.5u
let err_ref = abs(on_test_ref*i(vam_test) + (1 - on_test_ref)*i(vam_iref) - i(vam_irefo))/5u
let err_test = abs(i(vam_test) - i(vam_ipo) - i(vam_irefo))/7.5u
let err_apart = err_ptat + (err_ref gt err_ptat)*(err_ref - err_ptat)
let err = (1 - shared)*err_apart + shared*err_test

* off-switch current, on the steps where one off switch holds 0.4 v alone
compose leak_on_test values 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0
compose leak_on_iptat values 0 0 0 0 1 0 0 0 0 0 0 0 1 0 0
compose leak_on_iref values 0 0 0 0 0 0 0 0 0 1 0 0 1 0 0

* sample each step 0.5 us before its end
* a failed meas keeps its old value, so every sample is preset to 1e30 and counted as missing if it stays there.
* the meas results go to /dev/null to keep them out of the printed figures, and a failure still reports on stderr.
let step_end = vector(15)*5u + 9.5u
let missing = 0
let drop_worst = 0
let err_worst = 0
let leak_worst = 0
let step = 0
while step < 15
  let at = step_end[step]
  let drop_sample = 1e30
  let err_sample = 1e30
  let leak_test = 1e30
  let leak_iptat = 1e30
  let leak_iref = 1e30
  meas tran drop_sample find drop at=$&at > /dev/null
  meas tran err_sample find err at=$&at > /dev/null
  meas tran leak_test find i(vam_test) at=$&at > /dev/null
  meas tran leak_iptat find i(vam_iptat) at=$&at > /dev/null
  meas tran leak_iref find i(vam_iref) at=$&at > /dev/null
  let missing = missing + (drop_sample ge 1e30) + (err_sample ge 1e30)
  let missing = missing + (leak_test ge 1e30) + (leak_iptat ge 1e30) + (leak_iref ge 1e30)

  let drop_worst = drop_worst + (drop_sample gt drop_worst)*(drop_sample - drop_worst)
  let err_worst = err_worst + (err_sample gt err_worst)*(err_sample - err_worst)
  let leak = leak_on_test[step]*abs(leak_test)
  let leak = leak + (leak_on_iptat[step]*abs(leak_iptat) gt leak)*(leak_on_iptat[step]*abs(leak_iptat) - leak)
  let leak = leak + (leak_on_iref[step]*abs(leak_iref) gt leak)*(leak_on_iref[step]*abs(leak_iref) - leak)
  let leak_worst = leak_worst + (leak gt leak_worst)*(leak - leak_worst)
  let step = step + 1
end

* no figure is printed when any sample is missing
if missing gt 0
  echo testmux error: $&missing samples found no time point
else
  let drop_mv = drop_worst*1e3
  let leak_na = leak_worst*1e9
  let route_err_pct = err_worst*100
  set numdgt=12
  print drop_mv leak_na route_err_pct
end
.endc

.end
