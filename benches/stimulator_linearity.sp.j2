* {{ title }}
* Bench: stimulator accuracy. Rendered by aver_rect.stimulator from benches/stimulator_linearity.sp.j2.
* One corner per deck (one model load); every (VDD, code, temperature) point runs in the control loop.
* Per point: power up, cathodic phase, gap, anodic phase into the electrode model (1 kOhm + 10 nF).
* The electrode current is read through VM; its min and max over each phase (after {{ t.settle * 1e6 }} us)
* are compared with 5 uA x code, and so is each phase's whole charge (edges included) divided by the phase
* width: code_error is the extreme of these six deviations in % (signed).
.lib cornerMOShv.lib mos_{{ corner.mos }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.lib cornerRES.lib res_{{ corner.res }}
.include {{ cell_path }}

* ideal bench elements: supply, reference current (from VDD, so it counts in I(VDD)), logic levels at VDD
VDD vdd 0 dc {{ points[0].vdd }}
IREF vdd iref dc {{ iref }}
XDUT vdd 0 iref b0 b1 b2 b3 phc pha sh pd ela elb {{ cell_name }}
{% for k in range(4) %}VC{{ k }} c{{ k }} 0 dc 0
BB{{ k }} b{{ k }} 0 v = v(vdd)*v(c{{ k }})
{% endfor %}VNPD npd 0 pwl(0 1 {{ t.pd_off }} 1 {{ t.pd_off + t.edge }} 0)
BPD pd 0 v = v(vdd)*v(npd)
VNSH nsh 0 pwl(0 1 {{ t.pd_off }} 1 {{ t.pd_off + t.edge }} 0)
BSH sh 0 v = v(vdd)*v(nsh)
VNPC npc 0 pwl(0 0 {{ t.c0 }} 0 {{ t.c0 + t.edge }} 1 {{ t.c1 }} 1 {{ t.c1 + t.edge }} 0)
BPC phc 0 v = v(vdd)*v(npc)
VNPA npa 0 pwl(0 0 {{ t.a0 }} 0 {{ t.a0 + t.edge }} 1 {{ t.a1 }} 1 {{ t.a1 + t.edge }} 0)
BPA pha 0 v = v(vdd)*v(npa)
* electrode model (bench element): ELA - 1 kOhm - VM - 10 nF - ELB
RE ela em {{ r_el }}
VM em ec dc 0
CE ec elb {{ c_el }}

.control
set noaskquit
* gear integration: trapezoidal rings on the high-impedance electrode node (+/-10 % current noise)
option method=gear
* tighter reltol: with the default 1e-3 one tt/-40 C point aborted (timestep too small at node iref)
option reltol=1e-4
{% for p in points %}
* ---- point {{ p.id }}: VDD={{ p.vdd }} V, code {{ p.code }}, T={{ p.temp }} C
option temp={{ p.temp }}
alter VDD dc = {{ p.vdd }}
{% for k in range(4) %}alter VC{{ k }} dc = {{ (p.code // 2 ** k) % 2 }}
{% endfor %}tran {{ t.step }} {{ t.a1 + 2e-6 }} uic
let iel = i(VM)
* end time reached: an aborted transient leaves a short time vector (the kit rejects the point)
let m_tend = time[length(time)-1]
meas tran m_cmin min iel from={{ t.c0 + t.settle }} to={{ t.c1 }}
meas tran m_cmax max iel from={{ t.c0 + t.settle }} to={{ t.c1 }}
meas tran m_amin min iel from={{ t.a0 + t.settle }} to={{ t.a1 }}
meas tran m_amax max iel from={{ t.a0 + t.settle }} to={{ t.a1 }}
meas tran m_cavg avg iel from={{ t.c0 + t.settle }} to={{ t.c1 }}
meas tran m_aavg avg iel from={{ t.a0 + t.settle }} to={{ t.a1 }}
* whole-phase charge (edges and settling included), as an average current over the nominal phase width
meas tran m_cq integ iel from={{ t.c0 - 1e-6 }} to={{ (t.c1 + t.a0) / 2 }}
meas tran m_aq integ iel from={{ (t.c1 + t.a0) / 2 }} to={{ t.a1 + 1e-6 }}
* cathodic current flows out of ELA (negative through VM); errors in % of 5 uA x code
let ideal = {{ lsb }}*{{ p.code }}
let e1 = 100*(-m_cmax/ideal - 1)
let e2 = 100*(-m_cmin/ideal - 1)
let e3 = 100*(m_amin/ideal - 1)
let e4 = 100*(m_amax/ideal - 1)
let e5 = 100*(-m_cq/({{ t.c1 - t.c0 }}*ideal) - 1)
let e6 = 100*(m_aq/({{ t.a1 - t.a0 }}*ideal) - 1)
let m_err = e1
if abs(e2) > abs(m_err)
  let m_err = e2
end
if abs(e3) > abs(m_err)
  let m_err = e3
end
if abs(e4) > abs(m_err)
  let m_err = e4
end
if abs(e5) > abs(m_err)
  let m_err = e5
end
if abs(e6) > abs(m_err)
  let m_err = e6
end
let m_ic = -1e6*m_cavg
let m_ia = 1e6*m_aavg
echo "@@ {{ p.id }} code_error=$&m_err i_cath_uA=$&m_ic i_anod_uA=$&m_ia t_end=$&m_tend"
destroy all
{% endfor %}
quit
.endc
.end
