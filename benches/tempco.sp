polar_gauge tempco: power-up from zero at each temperature, -40 to 125 C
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

.save i(vadc_ptat) i(vadc_ref) v(xdut.b) v(xdut.a) v(xdut.eb) v(xdut.c) v(xdut.d)

.control
set wr_singlescale
set wr_vecnames
setplot new
set table = $curplot
let temp = vector(14)
let iptat = vector(14)
let iref = vector(14)
let vos_p = vector(14)
let dveb = vector(14)
let veb3 = vector(14)
let vos_v = vector(14)
let veb2 = vector(14)
let vd = vector(14)
let row = 0

* every point starts from zero, so each one goes through the real kick
foreach t -40 -25 -10 0 10 20 27 35 50 65 80 95 110 125
  option temp=$t
  tran 20n 100u 0 100n uic
  meas tran ip avg i(vadc_ptat) from=80u to=100u
  meas tran ir avg i(vadc_ref) from=80u to=100u
  let vba = v(xdut.b)-v(xdut.a)
  meas tran vos avg vba from=80u to=100u
  let vae = v(xdut.a)-v(xdut.eb)
  meas tran dv avg vae from=80u to=100u
  meas tran vc avg v(xdut.c) from=80u to=100u
  let vdc = v(xdut.d)-v(xdut.c)
  meas tran vosv avg vdc from=80u to=100u
  meas tran veb2m avg v(xdut.eb) from=80u to=100u
  meas tran vdm avg v(xdut.d) from=80u to=100u
  let {$table}.temp[{$table}.row] = $t
  let {$table}.iptat[{$table}.row] = ip
  let {$table}.iref[{$table}.row] = ir
  let {$table}.vos_p[{$table}.row] = vos
  let {$table}.dveb[{$table}.row] = dv
  let {$table}.veb3[{$table}.row] = vc
  let {$table}.vos_v[{$table}.row] = vosv
  let {$table}.veb2[{$table}.row] = veb2m
  let {$table}.vd[{$table}.row] = vdm
  let {$table}.row = {$table}.row + 1
  destroy $curplot
end

setplot $table
setscale temp
wrdata tempco.dat iptat iref vos_p dveb veb3 vos_v veb2 vd
.endc
.end
