* pg_por power-on reset

* supply ramp and pins
vsupply supply 0 pwl(0 0 200u {vdd})
rsupply supply vdd 10
vdds vdd vdds_pin 0
vsss vsss_pin 0 0

* rst from the controller, high 300 us to 400 us
vrst rst_source 0 pwl(0 0 300u 0 300.01u {vdd} 400u {vdd} 400.01u 0)
rrst rst_source rst 1k

xdut vdds_pin vsss_pin rst gp gv porn clear pg_por

* gate line stand-ins: gates, mirror diode, a weak op-amp pull-up, and the live op-amp's 5 uA sink
* that the rst hold must hold each line against
cgp gp vdd 2p
xgp gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
rgp vdd gp 200k
isink_gp gp 0 5u
cgv gv vdd 2p
xgv gv gv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
rgv vdd gv 200k
isink_gv gv 0 5u

* second copy with rst high from power-up, where the kick must win over the hold
vsupply2 supply2 0 pwl(0 0 200u {vdd})
rsupply2 supply2 vdd2 10
rrst2 vdd2 rst2 1k
xdut2 vdd2 0 rst2 gp2 gv2 porn2 clear2 pg_por
cgp2 gp2 vdd2 2p
xgp2 gp2 gp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
rgp2 vdd2 gp2 200k
cgv2 gv2 vdd2 2p
xgv2 gv2 gv2 vdd2 vdd2 sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
rgv2 vdd2 gv2 200k

* clear loads: the veb op-amp's miller clear switch
xclear clear 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear2 clear2 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gear integration: trapezoidal rings in the loops of 0 V sources and line capacitors
* and shows microamps of false supply current after each edge
.option method=gear

.control
save vdd rst gp gv porn xdut.trip xdut.kick vdds#branch vsss#branch vdd2 gp2 gv2 porn2 xdut2.trip xdut2.kick
tran 10n 500u 0 50n uic

let half = 0.5*v(vdd)
let trip_edge = v(xdut.trip) - half
let kick_edge = v(xdut.kick) - half
let porn_edge = v(porn) - half
let rst_edge = v(rst) - half
let idle = abs(i(vdds)) + abs(i(vsss))
let own = abs(i(vdds))
let sink = i(vsss) - i(vdds)
let half2 = 0.5*v(vdd2)
let trip_edge2 = v(xdut2.trip) - half2
let kick_edge2 = v(xdut2.kick) - half2
let porn_edge2 = v(porn2) - half2

* every event must be found in this run; -1 marks a miss
let t_awake = -1
let t_trip = -1
let t_release = -1
let t_porn = -1
let t_rst_fall = -1
let t_rekick = -1
let t_rerelease = -1
let t_awake2 = -1
let t_trip2 = -1
let t_release2 = -1
let t_porn2 = -1
meas tran t_awake when v(vdd)=1.0 rise=1
meas tran t_awake2 when v(vdd2)=1.0 rise=1
meas tran t_release when kick_edge=0 fall=1 from=$&t_awake
meas tran t_release2 when kick_edge2=0 fall=1 from=$&t_awake2
meas tran t_trip when trip_edge=0 rise=last from=$&t_awake to=$&t_release
meas tran t_trip2 when trip_edge2=0 rise=last from=$&t_awake2 to=$&t_release2
meas tran t_porn when porn_edge=0 rise=1 from=$&t_trip
meas tran t_porn2 when porn_edge2=0 rise=1 from=$&t_trip2
meas tran t_rst_fall when rst_edge=0 fall=1 from=390u
meas tran t_rekick when kick_edge=0 rise=1 from=$&t_rst_fall
meas tran t_rerelease when kick_edge=0 fall=1 from=$&t_rst_fall

let missing = 0
if t_awake < 0 or t_trip < 0 or t_release < 0 or t_porn < 0
  let missing = 1
end
if t_rst_fall < 0 or t_rekick < 0 or t_rerelease < 0 or t_rekick > t_rerelease
  let missing = 1
end
if t_awake2 < 0 or t_trip2 < 0 or t_release2 < 0 or t_porn2 < 0
  let missing = 1
end
if missing > 0
  echo error: an event of the power-up or rst sequence was not found
  quit 1
end

meas tran trip_v find v(vdd) at=$&t_trip
meas tran kick_at_trip find kick_edge at=$&t_trip
meas tran porn_at_trip find porn_edge at=$&t_trip
meas tran idle_max max idle from=250u to=300u
meas tran pulse_supply max own from=$&t_trip to=$&t_release
let t_kicked = t_trip + 1u
meas tran kick_sink find sink at=$&t_kicked
meas tran gp_hold find v(gp) at=390u
meas tran gv_hold find v(gv) at=390u
meas tran vdd_hold find v(vdd) at=390u
let t_window = t_rst_fall + 20u
meas tran porn_rst_min_v min v(porn) from=$&t_rst_fall to=$&t_window
meas tran trip_v2 find v(vdd2) at=$&t_trip2
meas tran kick_at_trip2 find kick_edge2 at=$&t_trip2
meas tran gp2_kicked min v(gp2) from=$&t_trip2 to=$&t_release2
meas tran gp2_end find v(gp2) at=250u
meas tran vdd2_end find v(vdd2) at=250u

* the kick must be on at the trip, in both copies
if kick_at_trip < 0 or kick_at_trip2 < 0 or porn_at_trip > 0
  echo error: kick off or porn high at the trip
  quit 1
end

let pulse_us = (t_release - t_trip)*1e6
let rst_pulse_us = (t_rerelease - t_rst_fall)*1e6
let idle_na = idle_max*1e9
let hold_mv = (vdd_hold - gp_hold)*1e3
if gv_hold < gp_hold
  let hold_mv = (vdd_hold - gv_hold)*1e3
end
let porn_pulse_us = (t_porn - t_trip)*1e6
let pulse_supply_ua = pulse_supply*1e6
let kick_ua = kick_sink*1e6
let rst_high_pulse_us = (t_release2 - t_trip2)*1e6
let rst_high_porn_us = (t_porn2 - t_trip2)*1e6
let rst_high_kick_min_v = gp2_kicked
let rst_high_hold_mv = (vdd2_end - gp2_end)*1e3
set numdgt=8
print trip_v pulse_us rst_pulse_us idle_na hold_mv porn_pulse_us porn_rst_min_v
print pulse_supply_ua kick_ua
print trip_v2 rst_high_pulse_us rst_high_porn_us rst_high_kick_min_v rst_high_hold_mv
.endc

.end
