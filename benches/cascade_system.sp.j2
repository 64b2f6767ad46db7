* {{ title }}
* System bench: the cascade charges an off-chip 100 nF reservoir (bench element) from the moment the coil turns
* on (t = 0, reservoir empty) and feeds our stimulator (transistor level, cells/stimulator.spice) at code
* {{ sys.code }}, {{ sys.phase * 1e6 }} us phases, one pulse every {{ sys.period * 1e3 }} ms, into 1 kOhm + 10 nF.
* The cascade is represented for the rail by its average output current against the rail voltage, measured at
* transistor level at the same corner, temperature and amplitude by cascade_iv (engine: runs after it): the
* reservoir's time constants (0.1-1 ms) are far above the RF period; a fully transistor-level run of 25 ms
* would take about a day. Accuracy and charge balance are measured as in the stimulator's own pulse bench.
{% from "_kit.j2" import each_point -%}
{{ corner_libs }}
.lib cornerDIO.lib dio_tt
.include {{ stim_path }}

* bench elements: the cascade's averaged output current against the rail voltage (cascade_iv), one per point
* of the deck, switched on by its enable source for that point only
{% for p in points %}{% set ivp = prior[p.id] -%}
VEN{{ loop.index }} en{{ loop.index }} 0 dc 0
BCAS{{ loop.index }} 0 RAIL i = v(en{{ loop.index }})*pwl(v(RAIL), {% for v in iv.levels %}{{ v }}, {{ ivp["i" ~ loop.index0] }}{{ ", " if not loop.last }}{% endfor %})
{% endfor -%}
* bench element: off-chip reservoir
CRES RAIL 0 {{ sys.reservoir_F }}
* stimulator on the rail; its 1 uA reference is drawn from the rail (ideal source: the stimulator's input)
IREF RAIL iref dc {{ sys.iref_A }}
XSTIM RAIL 0 iref b0 b1 b2 b3 phc pha sh pd ela elb stimulator
{% for k in range(4) %}BB{{ k }} b{{ k }} 0 v = v(RAIL)*{{ (sys.code // 2 ** k) % 2 }}
{% endfor -%}
* logic levels at the rail: PD and SHORT high between pulses, low from +{{ sys.pd_off * 1e6 }} us to the shorting
VNPD npd 0 pwl(0 1{% for t in sys.pulses %} {{ t + sys.pd_off }} 1 {{ t + sys.pd_off + sys.edge }} 0 {{ t + sys.s0 }} 0 {{ t + sys.s0 + sys.edge }} 1{% endfor %})
BPD pd 0 v = v(RAIL)*v(npd)
BSH sh 0 v = v(RAIL)*v(npd)
VNPC npc 0 pwl(0 0{% for t in sys.pulses %} {{ t + sys.c0 }} 0 {{ t + sys.c0 + sys.edge }} 1 {{ t + sys.c1 }} 1 {{ t + sys.c1 + sys.edge }} 0{% endfor %})
BPC phc 0 v = v(RAIL)*v(npc)
VNPA npa 0 pwl(0 0{% for t in sys.pulses %} {{ t + sys.a0 }} 0 {{ t + sys.a0 + sys.edge }} 1 {{ t + sys.a1 }} 1 {{ t + sys.a1 + sys.edge }} 0{% endfor %})
BPA pha 0 v = v(RAIL)*v(npa)
* electrode model (bench element): ELA - 1 kOhm - VM - 10 nF - ELB
RE ela em 1k
VM em ec dc 0
CE ec elb 10n

.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
* gear and rshunt as in the stimulator's pulse bench (rings on the high-impedance electrode node otherwise)
option method=gear
option rshunt=1e12
option temp={{ p.temp }}
{% for q in points %}alter VEN{{ loop.index }} dc = {{ 1 if q.id == p.id else 0 }}
{% endfor -%}
tran {{ sys.step * step_scale }} {{ sys.stop }} 0 {{ sys.step * step_scale }} uic
let iel = i(VM)
let m_tend = time[length(time)-1]
meas tran m_t_rail when v(RAIL)={{ sys.v_ready }} rise=1
let m_t_rail_ms = 1e3*m_t_rail
* the rail from 50 us before the first pulse to the end: during and between pulses
meas tran m_rmin min v(RAIL) from={{ sys.pulses[0] - 50e-6 }}
meas tran m_rmax max v(RAIL) from={{ sys.pulses[0] - 50e-6 }}
meas tran m_rpeak max v(RAIL)
let ideal = {{ sys.lsb_A * sys.code }}
let m_err = 0
let m_imb = 0
{% for t in sys.pulses %}
* pulse {{ loop.index }} at {{ t * 1e3 }} ms
meas tran c_min min iel from={{ t + sys.c0 + sys.settle }} to={{ t + sys.c1 }}
meas tran c_max max iel from={{ t + sys.c0 + sys.settle }} to={{ t + sys.c1 }}
meas tran a_min min iel from={{ t + sys.a0 + sys.settle }} to={{ t + sys.a1 }}
meas tran a_max max iel from={{ t + sys.a0 + sys.settle }} to={{ t + sys.a1 }}
meas tran q_c integ iel from={{ t + sys.c0 - 1e-6 }} to={{ t + (sys.c1 + sys.a0) / 2 }}
meas tran q_a integ iel from={{ t + (sys.c1 + sys.a0) / 2 }} to={{ t + sys.a1 + 1e-6 }}
meas tran q_as integ iel from={{ t + (sys.c1 + sys.a0) / 2 }} to={{ t + sys.s0 - 0.5e-6 }}
{% for e in ["-c_max/ideal", "-c_min/ideal", "a_min/ideal", "a_max/ideal", "-q_c/(" ~ (sys.c1 - sys.c0) ~ "*ideal)", "q_a/(" ~ (sys.a1 - sys.a0) ~ "*ideal)"] %}let e = 100*({{ e }} - 1)
if abs(e) > abs(m_err)
  let m_err = e
end
{% endfor -%}
let imb = 100*abs(q_c + q_as)/abs(q_c)
if imb > m_imb
  let m_imb = imb
end
{% endfor %}
echo "@@ {{ tag }} rail_min=$&m_rmin rail_max=$&m_rmax rail_peak=$&m_rpeak t_rail_ms=$&m_t_rail_ms code_error=$&m_err imbalance=$&m_imb t_end=$&m_tend t_stop={{ sys.stop }}"
{% if runs == [none] %}wrdata {{ corner.tag }}_{{ p.id }}_system.txt v(RAIL) iel
{% endif %}
{%- endcall %}
quit
.endc
.end
