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
* the select line puts gv 0.4 V above vdd instead (Mv and Mvo off) for the second pass, in which IREFO carries
* Mpa alone; alter moves it between the passes, so both see the same instance and the same mismatch draw
vsel sel 0 0
bgp gp 0 v=0.9 + 0.9*tanh(1.1111e10*(i(vma) - pwl(temper, -40,1.77982u, -25,1.88430u, -10,1.98677u, 0,2.05390u, 10,2.12004u, 20,2.18515u, 27,2.23010u, 35,2.28082u, 50,2.37401u, 65,2.46461u, 80,2.55256u, 95,2.63779u, 110,2.72023u, 125,2.79983u)))
bgv gv 0 v=v(sel) > 0.5 ? v(vdd) + 0.4 : 0.9 + 0.9*tanh(1.1111e10*(i(vmd) - pwl(temper, -40,2.55545u, -25,2.46452u, -10,2.37212u, 0,2.30982u, 10,2.24703u, 20,2.18381u, 27,2.13934u, 35,2.08832u, 50,1.99223u, 65,1.89572u, 80,1.79899u, 95,1.70222u, 110,1.60558u, 125,1.50921u)))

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
let irefo = vector(14)
let v12 = vector(14)
let a = vector(14)
let m_p = vector(14)
let servo_err = vector(14)
let gp = vector(14)
let gv = vector(14)
let gates_inside = vector(14)
let gp_off = vector(14)
let iv_off = vector(14)
let gv_off = vector(14)
let pass_err = vector(14)
let row = 0

* every current is read at a port's drain ammeter, never at a device, since the extracted cell renames them:
* A, B, C, IPO and D carry Mp1, Mp2, Mp3, Mpo and Mv alone, and IREFO carries Mpa plus Mvo;
* the second pass with gv off gives Mpa alone, and Mvo is the difference of the two passes.
* gv at vdd would leave Mvo leaking into IREFO at 125 C (1.1 nA at tt, 4.6 nA at fast), and Mv, its matched twin,
* would leak only as much into D as their threshold mismatch allows, which moved the sigma of m_v at 125 C by
* 0.3 % at tt; 0.4 V above vdd leaves the junctions' 55 pA, the same at D as at IREFO, so the second pass
* takes I(D) from I(IREFO), and a and m_v stay within 2e-6 of the devices' own currents at every corner
* each pass reads its own op plot, which is destroyed afterwards,
* so a failed op cannot leave the last pass's currents in the table
foreach t -40 -25 -10 0 10 20 27 35 50 65 80 95 110 125
  option temp=$t
  alter vsel dc=0
  op
  let vt = 8.617333262e-5*($t + 273.15)
  let {$table}.temp[{$table}.row] = $t
  let {$table}.i1[{$table}.row] = i(vma)
  let {$table}.i2[{$table}.row] = i(vmb)
  let {$table}.i3[{$table}.row] = i(vmc)
  let {$table}.io[{$table}.row] = i(vmipo)
  let {$table}.iv[{$table}.row] = i(vmd)
  let {$table}.irefo[{$table}.row] = i(vmirefo)
  let {$table}.v12[{$table}.row] = vt*ln(i(vma)/i(vmb))
  let {$table}.m_p[{$table}.row] = i(vmipo)/i(vmb)
  let {$table}.servo_err[{$table}.row] = max(abs(atanh((v(gp) - 0.9)/0.9))/i(vma), abs(atanh((v(gv) - 0.9)/0.9))/i(vmd))*0.9/1.1111e10
  let {$table}.gp[{$table}.row] = v(gp)
  let {$table}.gv[{$table}.row] = v(gv)
  let {$table}.gates_inside[{$table}.row] = v(gp) gt 0 and v(gp) lt v(vdd) and v(gv) gt 0 and v(gv) lt v(vdd)
  destroy $curplot
  alter vsel dc=1
  op
  let {$table}.ia[{$table}.row] = i(vmirefo) - i(vmd)
  let {$table}.a[{$table}.row] = (i(vmirefo) - i(vmd))/i(vmb)
  let pe1 = max(abs(i(vma)/{$table}.i1[{$table}.row] - 1), abs(i(vmb)/{$table}.i2[{$table}.row] - 1))
  let pe2 = max(abs(i(vmc)/{$table}.i3[{$table}.row] - 1), abs(i(vmipo)/{$table}.io[{$table}.row] - 1))
  let {$table}.pass_err[{$table}.row] = max(pe1, pe2)
  let {$table}.gp_off[{$table}.row] = v(gp)
  let {$table}.iv_off[{$table}.row] = i(vmd)
  let {$table}.gv_off[{$table}.row] = v(gv) - v(vdd) - 0.4
  destroy $curplot
  let {$table}.row = {$table}.row + 1
end

setplot $table
setscale temp
let ivo = irefo - ia
let m_v = ivo/iv
wrdata mirrors.dat i1 i2 i3 io ia iv ivo irefo v12 a m_p m_v gp gv servo_err gp_off gv_off pass_err iv_off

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
let pass_err_ppm = 1e6*vecmax(pass_err)
let gp_moved_uv = 1e6*vecmax(abs(gp_off - gp))
let gv_off_mv = 1e3*vecmax(abs(gv_off))

* figures only when both servos held their branch currents with the gate lines inside the supply,
* and the second pass kept the first one's ptat branches with gv off: the solver leaves them within
* about 3 ppm of each other, where another mismatch draw would move them by thousands
let live = vecmin(gates_inside) gt 0 and vecmin(i1) gt 0.1u and vecmin(iv) gt 0.1u and servo_err_ppm lt 1000
let same_draw = pass_err_ppm lt 10 and gv_off_mv lt 1e-3 and vecmin(ia) gt 0.1u
set numdgt=12
print servo_err_ppm
echo mirrors: the second pass with gv off moved the ptat branches by $&pass_err_ppm ppm and gp by $&gp_moved_uv uV
if live and same_draw
  print v12_m40_mv v12_125_mv v12_icpt_mv a_m40 a_125 m_p_m40 m_p_125 m_v_m40 m_v_125
else
  echo mirrors: servo or branch currents out of range, or the second pass moved the ptat branches, no figures printed
end
.endc
.end
