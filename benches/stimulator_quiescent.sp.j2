* {{ title }}
* Bench: stimulator quiescent current. Rendered by aver_rect.stimulator from benches/stimulator_quiescent.sp.j2.
* No stimulation: PD high, both phases off, electrode shorted, code bits as given by the point.
* The reference source ({{ iref * 1e6 }} uA, always on) hangs from VDD, so iq = current out of VDD counts it.
.lib cornerMOShv.lib mos_{{ corner.mos }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.lib cornerRES.lib res_{{ corner.res }}
.include {{ cell_path }}

VDD vdd 0 dc {{ points[0].vdd }}
IREF vdd iref dc {{ iref }}
XDUT vdd 0 iref b0 b1 b2 b3 0 0 vdd vdd ela elb {{ cell_name }}
{% for k in range(4) %}VC{{ k }} c{{ k }} 0 dc 0
BB{{ k }} b{{ k }} 0 v = v(vdd)*v(c{{ k }})
{% endfor %}RE ela em {{ r_el }}
VM em ec dc 0
CE ec elb {{ c_el }}

.control
set noaskquit
{% for p in points %}
* ---- point {{ p.id }}: VDD={{ p.vdd }} V, code {{ p.code }}, T={{ p.temp }} C
option temp={{ p.temp }}
alter VDD dc = {{ p.vdd }}
{% for k in range(4) %}alter VC{{ k }} dc = {{ (p.code // 2 ** k) % 2 }}
{% endfor %}op
let m_iq = -1e6*i(VDD)
echo "@@ {{ p.id }} iq=$&m_iq"
destroy all
{% endfor %}
quit
.endc
.end
