* {{ title }}
* Bench: stimulator quiescent current. Rendered by aver_rect.engine from benches/stimulator_quiescent.sp.j2.
* No stimulation: PD high, both phases off, electrode shorted, code bits as given by the point.
* The reference source ({{ setup.iref_A * 1e6 }} uA, always on) hangs from VDD, so iq = current out of VDD counts it.
{% from "_kit.j2" import each_point -%}
{{ corner_libs }}
.include {{ cell_path }}

VDD vdd 0 dc {{ points[0].supply_V }}
IREF vdd iref dc {{ setup.iref_A }}
XDUT vdd 0 iref b0 b1 b2 b3 0 0 vdd vdd ela elb {{ cell_name }}
{% for k in range(4) %}VC{{ k }} c{{ k }} 0 dc 0
BB{{ k }} b{{ k }} 0 v = v(vdd)*v(c{{ k }})
{% endfor %}RE ela em {{ setup.electrode_ohm }}
VM em ec dc 0
CE ec elb {{ setup.electrode_F }}

.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
{% set code = p.code if p.code is defined else 15 %}
* VDD={{ p.supply_V }} V, code {{ code }}, T={{ p.temp }} C
option temp={{ p.temp }}
alter VDD dc = {{ p.supply_V }}
{% for k in range(4) %}alter VC{{ k }} dc = {{ (code // 2 ** k) % 2 }}
{% endfor %}op
let m_iq = -1e6*i(VDD)
echo "@@ {{ tag }} iq=$&m_iq"
{%- endcall %}
quit
.endc
.end
