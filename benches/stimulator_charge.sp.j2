* {{ title }}
* Bench: stimulator charge balance and residual electrode voltage. Rendered by aver_rect.stimulator from
* benches/stimulator_charge.sp.j2. One corner per deck; every (VDD, code, temperature) point in the loop.
* Per point: full biphasic pulse (cathodic, gap, anodic) then electrode shorting, into 1 kOhm + 10 nF.
* Qc, Qa: charge through the electrode over the cathodic and anodic halves (edges included);
* imbalance = |Qc + Qa| / |Qc| in %; residual = voltage on the 10 nF after the anodic phase (mV) and after
* {{ (t.s1 - t.s0) * 1e6 }} us of shorting.
.lib cornerMOShv.lib mos_{{ corner.mos }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.lib cornerRES.lib res_{{ corner.res }}
.include {{ cell_path }}

VDD vdd 0 dc {{ points[0].vdd }}
IREF vdd iref dc {{ iref }}
XDUT vdd 0 iref b0 b1 b2 b3 phc pha sh pd ela elb {{ cell_name }}
{% for k in range(4) %}VC{{ k }} c{{ k }} 0 dc 0
BB{{ k }} b{{ k }} 0 v = v(vdd)*v(c{{ k }})
{% endfor %}VNPD npd 0 pwl(0 1 {{ t.pd_off }} 1 {{ t.pd_off + t.edge }} 0 {{ t.pd_on }} 0 {{ t.pd_on + t.edge }} 1)
BPD pd 0 v = v(vdd)*v(npd)
VNSH nsh 0 pwl(0 1 {{ t.pd_off }} 1 {{ t.pd_off + t.edge }} 0 {{ t.s0 }} 0 {{ t.s0 + t.edge }} 1)
BSH sh 0 v = v(vdd)*v(nsh)
VNPC npc 0 pwl(0 0 {{ t.c0 }} 0 {{ t.c0 + t.edge }} 1 {{ t.c1 }} 1 {{ t.c1 + t.edge }} 0)
BPC phc 0 v = v(vdd)*v(npc)
VNPA npa 0 pwl(0 0 {{ t.a0 }} 0 {{ t.a0 + t.edge }} 1 {{ t.a1 }} 1 {{ t.a1 + t.edge }} 0)
BPA pha 0 v = v(vdd)*v(npa)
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
{% endfor %}tran {{ t.step }} {{ t.s1 }} uic
let iel = i(VM)
* end time reached: an aborted transient leaves a short time vector (the kit rejects the point)
let m_tend = time[length(time)-1]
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
echo "@@ {{ p.id }} imbalance=$&m_imb qc_nC=$&m_qc_nc qa_nC=$&m_qa_nc vres_mV=$&m_vres_mv vshort_mV=$&m_vsh_mv t_end=$&m_tend"
destroy all
{% endfor %}
quit
.endc
.end
