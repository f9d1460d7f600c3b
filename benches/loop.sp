polar_gauge loop: loop gain of the ptat and veb loops at the settled point, middlebrook double injection
.include ../spice/pg_ota.spice

* the core and outputs wired as in polar_gauge, with a probe between each op-amp and its gate line;
* pg_por is left out, since a dc operating point cannot hold its state after the pulse
vsup vsrc 0 {vdd}
rsup vsrc vdd 10
xpnp a eb c 0 pg_pnp_array
xres b eb d 0 0 pg_res
xmir gp gv p1 p2 c d ipo irefo bias vdd 0 pg_mirrors
xchop chop p1 p2 a b inp inn ph1 ph1_b ph2 ph2_b vdd 0 pg_chop
xotap inp inn op bias vdd 0 ph1 ph1_b ph2 ph2_b pg_ota_ptat
xotav d c ov bias vdd 0 0 pg_ota_veb
xmux ipo irefo iptat iref test 0 0 vdd 0 pg_testmux

* chop held low, the static mode of the locked rows, or high (chop=1), the other static state
.param chop=0
vchop chop 0 {chop*vdd}

* probes: series voltage injection and shunt current injection, one at a time
vprobe_p gp op dc 0 ac 0
iprobe_p 0 gp dc 0 ac 0
vprobe_v gv ov dc 0 ac 0
iprobe_v 0 gv dc 0 ac 0

* outputs into the adc inputs, tester pin at 0.6 V
rpin_ptat iptat adc_ptat 10k
vadc_ptat adc_ptat 0 0.6
rpin_ref iref adc_ref 10k
vadc_ref adc_ref 0 0.6
rpin_test test tester 100
vtester tester 0 0.6

* a dc solution from zero lands on the dead state, so the live one is seeded
.nodeset v(gp)={vdd-0.8} v(gv)={vdd-0.8} v(a)=0.7 v(b)=0.7 v(c)=0.7 v(d)=0.7 v(bias)=0.6

.control
op
let iptat_op = i(vadc_ptat)
let iref_op = i(vadc_ref)
print iptat_op iref_op
if iptat_op < 1e-6
  echo Error: the operating point is not the live one
end
if iref_op < 2e-6
  echo Error: the operating point is not the live one
end

* ptat loop
alter vprobe_p acmag=1
ac dec 20 100 100meg
let tv = -v(op)/v(gp)
set vplot = $curplot
alter vprobe_p acmag=0
alter iprobe_p acmag=1
ac dec 20 100 100meg
alter iprobe_p acmag=0
let ti = i(vprobe_p)/(1-i(vprobe_p))
let tv = {$vplot}.tv
let loopgain = (tv*ti-1)/(tv+ti+2)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac ugf_ptat_hz when mag=0
meas ac phase_ptat find phase at=ugf_ptat_hz
meas ac f180_ptat when phase=-180
meas ac mag180_ptat find mag at=f180_ptat
let pm_ptat_deg = 180 + phase_ptat
let gm_ptat_db = -mag180_ptat
* real part at 100 hz: positive for negative feedback, negative for a loop that latches
let dc_gain_ptat = real(loopgain[0])
print pm_ptat_deg gm_ptat_db dc_gain_ptat

* veb loop
alter vprobe_v acmag=1
ac dec 20 100 100meg
let tv = -v(ov)/v(gv)
set vplot = $curplot
alter vprobe_v acmag=0
alter iprobe_v acmag=1
ac dec 20 100 100meg
alter iprobe_v acmag=0
let ti = i(vprobe_v)/(1-i(vprobe_v))
let tv = {$vplot}.tv
let loopgain = (tv*ti-1)/(tv+ti+2)
let mag = db(loopgain)
let phase = 180/pi*cph(loopgain)
meas ac ugf_veb_hz when mag=0
meas ac phase_veb find phase at=ugf_veb_hz
meas ac f180_veb when phase=-180
meas ac mag180_veb find mag at=f180_veb
let pm_veb_deg = 180 + phase_veb
let gm_veb_db = -mag180_veb
print pm_veb_deg gm_veb_db
.endc
.end
