{#- Shared text of the stimulator's pulse bench (stimulator_pulse, corner and Monte Carlo decks): stimulus
    netlist, point setup and the measurements. The timing t (phase edges, step) of each point comes from
    aver_rect/blocks/stimulator.py. -#}

{% macro stimulus(t, points, iref, cell_name, r_el, c_el) -%}
* ideal bench elements: supply, reference current (from VDD, so it counts in I(VDD)), logic levels at VDD
VDD vdd 0 dc {{ points[0].supply_V }}
IREF vdd iref dc {{ iref }}
XDUT vdd 0 iref b0 b1 b2 b3 phc pha sh pd ela elb {{ cell_name }}
{% for k in range(4) %}VC{{ k }} c{{ k }} 0 dc 0
BB{{ k }} b{{ k }} 0 v = v(vdd)*v(c{{ k }})
{% endfor %}* PD low at {{ t.pd_off * 1e6 }} us, high again when shorting starts ({{ t.pd_on * 1e6 }} us)
VNPD npd 0 pwl(0 1 {{ t.pd_off }} 1 {{ t.pd_off + t.edge }} 0 {{ t.pd_on }} 0 {{ t.pd_on + t.edge }} 1)
BPD pd 0 v = v(vdd)*v(npd)
VNSH nsh 0 pwl(0 1 {{ t.pd_off }} 1 {{ t.pd_off + t.edge }} 0 {{ t.s0 }} 0 {{ t.s0 + t.edge }} 1)
BSH sh 0 v = v(vdd)*v(nsh)
VNPC npc 0 pwl(0 0 {{ t.c0 }} 0 {{ t.c0 + t.edge }} 1 {{ t.c1 }} 1 {{ t.c1 + t.edge }} 0)
BPC phc 0 v = v(vdd)*v(npc)
VNPA npa 0 pwl(0 0 {{ t.a0 }} 0 {{ t.a0 + t.edge }} 1 {{ t.a1 }} 1 {{ t.a1 + t.edge }} 0)
BPA pha 0 v = v(vdd)*v(npa)
* electrode model (bench element): ELA - 1 kOhm - VM - 10 nF - ELB
RE ela em {{ r_el }}
VM em ec dc 0
CE ec elb {{ c_el }}
{%- endmacro %}

{% macro options() -%}
* gear integration: trapezoidal rings on the high-impedance electrode node (+/-10 % current noise)
option method=gear
* tighter reltol: with the default 1e-3 one tt/-40 C point aborted (timestep too small at node iref)
option reltol=1e-4
* rshunt: 1 TOhm from every node to ground (solver aid, <= 3.3 pA per node against the 1 uA reference); without it
* 3 of 2700 corner transients aborted with 'timestep too small' at node iref (phase edge) or at a logic source at t=0
option rshunt=1e12
{%- endmacro %}

{% macro setup(p) -%}
* VDD={{ p.supply_V }} V, code {{ p.code }}, T={{ p.temp }} C
option temp={{ p.temp }}
alter VDD dc = {{ p.supply_V }}
{% for k in range(4) %}alter VC{{ k }} dc = {{ (p.code // 2 ** k) % 2 }}
{% endfor -%}
{%- endmacro %}

{% macro tran(t, stop, step_scale) -%}
tran {{ t.step * step_scale }} {{ stop }} uic
let iel = i(VM)
* end time reached: an aborted transient leaves a short time vector (the kit rejects the point)
let m_tend = time[length(time)-1]
{%- endmacro %}

{#- accuracy: min/max of the electrode current per phase after the settling window, and each phase's whole
    charge / phase width, against 5 uA x code; code_error = the extreme of the six deviations (%) -#}
{% macro linearity(p, t, lsb, tag) -%}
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
echo "@@ {{ tag }} code_error=$&m_err i_cath_uA=$&m_ic i_anod_uA=$&m_ia t_end=$&m_tend"
* the six deviations (%): least and most current of each settled phase, each whole-phase charge over the width
echo "@@ {{ tag }} dev_c_least=$&e1 dev_c_most=$&e2 dev_a_least=$&e3 dev_a_most=$&e4 dev_qc=$&e5 dev_qa=$&e6"
{%- endmacro %}

{#- charge balance: Qc, Qa through the electrode (edges included), imbalance = |Qc + Qa| / |Qc| (%);
    residual voltage on the 10 nF 0.5 us before shorting and after the shorting window -#}
{% macro charge(p, t, tag) -%}
let vcap = v(ec) - v(elb)
meas tran m_qc integ iel from={{ t.c0 - 1e-6 }} to={{ (t.c1 + t.a0) / 2 }}
meas tran m_qa integ iel from={{ (t.c1 + t.a0) / 2 }} to={{ t.s0 - 0.5e-6 }}
meas tran m_vres find vcap at={{ t.s0 - 0.5e-6 }}
meas tran m_vsh find vcap at={{ t.s1 }}
let m_imb = 100*abs(m_qc + m_qa)/abs(m_qc)
let m_qc_nc = -1e9*m_qc
let m_qa_nc = 1e9*m_qa
let m_vres_mv = 1000*m_vres
let m_vsh_mv = 1000*m_vsh
echo "@@ {{ tag }} imbalance=$&m_imb qc_nC=$&m_qc_nc qa_nC=$&m_qa_nc vres_mV=$&m_vres_mv vshort_mV=$&m_vsh_mv t_end=$&m_tend"
{%- endmacro %}
