polar_gauge tempco_chop_budget: the chopped tempco bench with the mirror currents read at the devices, pg_mirrors a schematic
* for the chopped model's records only, in model/budget.toml, where pg_mirrors stays a schematic so that its devices
* keep their names; every line but the mirror currents' and the pair term's is the chopped tempco bench's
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

* chop at 50 kHz from the supply's end, 5 ns edges through 1 kohm; rising edges at 10 us + k 20 us
vchop chop_src 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
rchop chop_src chop 1k

xdut vdd 0 vdds vsss iptat iref test tm_ptat tm_ref rst porn chop polar_gauge

.save i(vadc_ptat) i(vadc_ref) v(xdut.b) v(xdut.a) v(xdut.eb) v(xdut.c) v(xdut.d)
* mirror currents of the schematic pg_mirrors and the phases that steer the pair, for the chopped model
.save @m.xdut.xmir.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmir.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmir.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmir.xmo.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmir.xma.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmir.xmv.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmir.xmvo.msky130_fd_pr__pfet_01v8_lvt[id] v(xdut.ph1) v(xdut.ph2) v(vdd)

.control
set wr_singlescale
set wr_vecnames
setplot new
set table = $curplot
let temp = vector(5)
let iptat = vector(5)
let iref = vector(5)
let vos_p = vector(5)
let dveb = vector(5)
let veb3 = vector(5)
let vos_v = vector(5)
let veb2 = vector(5)
let vd = vector(5)
let i1 = vector(5)
let i2 = vector(5)
let i3 = vector(5)
let io = vector(5)
let ia = vector(5)
let iv = vector(5)
let ivo = vector(5)
let pair = vector(5)
let row = 0

* every point starts from zero, so each one goes through the real kick with chop running;
* the averages take two whole periods, rising edge to rising edge; both fit points are among the five
foreach t -40 0 42.5 85 125
  option temp=$t
  tran 20n 110u 0 100n uic
  meas tran ip avg i(vadc_ptat) from=70u to=110u
  meas tran ir avg i(vadc_ref) from=70u to=110u
  let vba = v(xdut.b)-v(xdut.a)
  meas tran vos avg vba from=70u to=110u
  let vae = v(xdut.a)-v(xdut.eb)
  meas tran dv avg vae from=70u to=110u
  meas tran vc avg v(xdut.c) from=70u to=110u
  let vdc = v(xdut.d)-v(xdut.c)
  meas tran vosv avg vdc from=70u to=110u
  meas tran veb2m avg v(xdut.eb) from=70u to=110u
  meas tran vdm avg v(xdut.d) from=70u to=110u
  meas tran mi1 avg @m.xdut.xmir.xm1.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=110u
  meas tran mi2 avg @m.xdut.xmir.xm2.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=110u
  meas tran mi3 avg @m.xdut.xmir.xm3.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=110u
  meas tran mio avg @m.xdut.xmir.xmo.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=110u
  meas tran mia avg @m.xdut.xmir.xma.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=110u
  meas tran miv avg @m.xdut.xmir.xmv.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=110u
  meas tran mivo avg @m.xdut.xmir.xmvo.msky130_fd_pr__pfet_01v8_lvt[id] from=70u to=110u
  * the pair's share of delta VEB: VT ln(I(Mp1)/I(Mp2)) while ph1 steers Mp1 to A, its negative while ph2 does
  let vt = 8.617333262e-5*($t + 273.15)
  let steer = (v(xdut.ph1) - v(xdut.ph2))/v(vdd)
  let pairt = steer*vt*ln(@m.xdut.xmir.xm1.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xdut.xmir.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
  meas tran pairm avg pairt from=70u to=110u
  let {$table}.temp[{$table}.row] = $t
  let {$table}.iptat[{$table}.row] = ip
  let {$table}.iref[{$table}.row] = ir
  let {$table}.vos_p[{$table}.row] = vos
  let {$table}.dveb[{$table}.row] = dv
  let {$table}.veb3[{$table}.row] = vc
  let {$table}.vos_v[{$table}.row] = vosv
  let {$table}.veb2[{$table}.row] = veb2m
  let {$table}.vd[{$table}.row] = vdm
  let {$table}.i1[{$table}.row] = abs(mi1)
  let {$table}.i2[{$table}.row] = abs(mi2)
  let {$table}.i3[{$table}.row] = abs(mi3)
  let {$table}.io[{$table}.row] = abs(mio)
  let {$table}.ia[{$table}.row] = abs(mia)
  let {$table}.iv[{$table}.row] = abs(miv)
  let {$table}.ivo[{$table}.row] = abs(mivo)
  let {$table}.pair[{$table}.row] = pairm
  let {$table}.row = {$table}.row + 1
  destroy $curplot
end

setplot $table
setscale temp
wrdata tempco_chop_budget.dat iptat iref vos_p dveb veb3 vos_v veb2 vd i1 i2 i3 io ia iv ivo pair
echo tempco_chop_budget: i1 to ivo are the drain currents of Mp1 Mp2 Mp3 Mpo Mpa Mv Mvo in the schematic pg_mirrors, averaged over whole periods
.endc
.end
