polar_gauge mirrors: pg_mirrors alone over temperature, drains at the loop's levels, gate lines servoed

vsup vdd 0 {vdd}

* settled levels of the whole circuit, tempco bench at slow and 1.62 V, nominal
* (V(A) = dveb + veb2, V(B) = V(A) + vos_p, IPO and IREFO = 0.6 V + 10 kohm times the output)
ba a_hold 0 v=pwl(temper, -40,0.8192, -25,0.7942, -10,0.7688, 0,0.7517, 10,0.7345, 20,0.7170, 27,0.7048, 35,0.6906, 50,0.6639, 65,0.6369, 80,0.6095, 95,0.5819, 110,0.5540, 125,0.5259)
bb b_hold 0 v=pwl(temper, -40,0.8193, -25,0.7943, -10,0.7689, 0,0.7518, 10,0.7345, 20,0.7171, 27,0.7048, 35,0.6907, 50,0.6640, 65,0.6369, 80,0.6096, 95,0.5820, 110,0.5541, 125,0.5259)
bc c_hold 0 v=pwl(temper, -40,0.8192, -25,0.7942, -10,0.7688, 0,0.7517, 10,0.7345, 20,0.7170, 27,0.7048, 35,0.6906, 50,0.6639, 65,0.6369, 80,0.6095, 95,0.5819, 110,0.5540, 125,0.5259)
bd d_hold 0 v=pwl(temper, -40,0.8205, -25,0.7955, -10,0.7702, 0,0.7531, 10,0.7358, 20,0.7184, 27,0.7062, 35,0.6921, 50,0.6654, 65,0.6384, 80,0.6111, 95,0.5835, 110,0.5557, 125,0.5276)
bipo ipo_hold 0 v=pwl(temper, -40,0.6178, -25,0.6189, -10,0.6199, 0,0.6205, 10,0.6212, 20,0.6219, 27,0.6223, 35,0.6228, 50,0.6237, 65,0.6246, 80,0.6255, 95,0.6264, 110,0.6272, 125,0.6280)
birefo irefo_hold 0 v=pwl(temper, -40,0.6443, -25,0.6445, -10,0.6446, 0,0.6447, 10,0.6447, 20,0.6448, 27,0.6448, 35,0.6448, 50,0.6448, 65,0.6448, 80,0.6448, 95,0.6447, 110,0.6446, 125,0.6445)

* drain ammeters
vma a a_hold 0
vmb b b_hold 0
vmc c c_hold 0
vmd d d_hold 0
vmipo ipo ipo_hold 0
vmirefo irefo irefo_hold 0

* bench servos on the gate lines, 10 V per nA: they hold the Q1 branch at the loop's ptat current
* and the D branch at its veb/r current, both from the same nominal run; the tanh keeps each gate
* line between 0 and 1.8 V, since the gain alone admits a false point with a gate line kilovolts away
bgp gp 0 v=0.9 + 0.9*tanh(1.1111e10*(i(vma) - pwl(temper, -40,1.77982u, -25,1.88430u, -10,1.98677u, 0,2.05390u, 10,2.12004u, 20,2.18515u, 27,2.23010u, 35,2.28082u, 50,2.37401u, 65,2.46461u, 80,2.55256u, 95,2.63779u, 110,2.72023u, 125,2.79983u)))
bgv gv 0 v=0.9 + 0.9*tanh(1.1111e10*(i(vmd) - pwl(temper, -40,2.55545u, -25,2.46452u, -10,2.37212u, 0,2.30982u, 10,2.24703u, 20,2.18381u, 27,2.13934u, 35,2.08832u, 50,1.99223u, 65,1.89572u, 80,1.79899u, 95,1.70222u, 110,1.60558u, 125,1.50921u)))

* the op starts from the middle of the gate lines' range
.nodeset v(gp)=0.9 v(gv)=0.9

xdut gp gv a b c d ipo irefo bias vdd 0 pg_mirrors

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot new
set table = $curplot
let temp = vector(14)
let i1 = vector(14)
let i2 = vector(14)
let i3 = vector(14)
let io = vector(14)
let ia = vector(14)
let iv = vector(14)
let ivo = vector(14)
let v12 = vector(14)
let a = vector(14)
let m_p = vector(14)
let m_v = vector(14)
let servo_err = vector(14)
let gp = vector(14)
let gv = vector(14)
let gates_inside = vector(14)
let row = 0

* each pass reads the devices from its own op plot, which is destroyed afterwards,
* so a failed op cannot leave the last temperature's currents in the table
foreach t -40 -25 -10 0 10 20 27 35 50 65 80 95 110 125
  option temp=$t
  op
  let mi1 = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[id])
  let mi2 = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
  let mi3 = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[id])
  let mio = abs(@m.xdut.xmo.msky130_fd_pr__pfet_01v8_lvt[id])
  let mia = abs(@m.xdut.xma.msky130_fd_pr__pfet_01v8_lvt[id])
  let miv = abs(@m.xdut.xmv.msky130_fd_pr__pfet_01v8_lvt[id])
  let mivo = abs(@m.xdut.xmvo.msky130_fd_pr__pfet_01v8_lvt[id])
  let vt = 8.617333262e-5*($t + 273.15)
  let {$table}.temp[{$table}.row] = $t
  let {$table}.i1[{$table}.row] = mi1
  let {$table}.i2[{$table}.row] = mi2
  let {$table}.i3[{$table}.row] = mi3
  let {$table}.io[{$table}.row] = mio
  let {$table}.ia[{$table}.row] = mia
  let {$table}.iv[{$table}.row] = miv
  let {$table}.ivo[{$table}.row] = mivo
  let {$table}.v12[{$table}.row] = vt*ln(mi1/mi2)
  let {$table}.a[{$table}.row] = mia/mi2
  let {$table}.m_p[{$table}.row] = mio/mi2
  let {$table}.m_v[{$table}.row] = mivo/miv
  let {$table}.servo_err[{$table}.row] = max(abs(atanh((v(gp) - 0.9)/0.9))/mi1, abs(atanh((v(gv) - 0.9)/0.9))/miv)*0.9/1.1111e10
  let {$table}.gp[{$table}.row] = v(gp)
  let {$table}.gv[{$table}.row] = v(gv)
  let {$table}.gates_inside[{$table}.row] = v(gp) gt 0 and v(gp) lt v(vdd) and v(gv) gt 0 and v(gv) lt v(vdd)
  let {$table}.row = {$table}.row + 1
  destroy $curplot
end

setplot $table
setscale temp
wrdata mirrors.dat i1 i2 i3 io ia iv ivo v12 a m_p m_v gp gv servo_err

* intercept of the least-squares line of v12 against absolute temperature: the part that is
* not proportional to T, which the two-point fit cannot take out as a gain
let kelvin = temp + 273.15
let slope = (mean(kelvin*v12) - mean(kelvin)*mean(v12)) / (mean(kelvin*kelvin) - mean(kelvin)*mean(kelvin))
let v12_icpt_mv = 1e3*(mean(v12) - slope*mean(kelvin))
let v12_m40_mv = 1e3*v12[0]
let v12_125_mv = 1e3*v12[13]
let a_m40 = a[0]
let a_125 = a[13]
let m_p_m40 = m_p[0]
let m_p_125 = m_p[13]
let m_v_m40 = m_v[0]
let m_v_125 = m_v[13]
let servo_err_ppm = 1e6*vecmax(servo_err)

* figures only when both servos held their branch currents with the gate lines inside the supply
let live = vecmin(gates_inside) gt 0 and vecmin(i1) gt 0.1u and vecmin(iv) gt 0.1u and servo_err_ppm lt 1000
set numdgt=12
print servo_err_ppm
if live
  print v12_m40_mv v12_125_mv v12_icpt_mv a_m40 a_125 m_p_m40 m_p_125 m_v_m40 m_v_125
else
  echo mirrors: servo or branch currents out of range, no figures printed
end
.endc
.end
