* {{ title }}
* Bench: the cascade's average output current against a forced rail voltage (transistor level, 13.56 MHz
* resolved): each level of the staircase is held {{ iv.hold * 1e6 }} us and the current averaged over its last
* {{ iv.cycles }} RF cycles. The system bench (cascade_system) uses it as the rail's averaged source.
{% from "_kit.j2" import each_point -%}
{{ corner_libs }}
.lib cornerDIO.lib dio_tt
.include {{ cell_path }}

XDUT RFP RFN VOUT 0 {{ cell_name }}
* ideal bench elements: differential drive, forced rail (staircase {{ iv.levels[0] }}-{{ iv.levels[-1] }} V)
VP RFP 0 dc 0 sin(0 {{ points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
VF VOUT 0 pwl(0 {{ iv.levels[0] }}{% for v in iv.levels[1:] %} {{ loop.index * iv.hold }} {{ iv.levels[loop.index0] }} {{ loop.index * iv.hold + iv.ramp }} {{ v }}{% endfor %})
{% set period = 1.0 / points[0].frequency_Hz %}{% set tstep = period / iv.steps_per_period * step_scale %}
{% set tstop = iv.levels|length * iv.hold %}
.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
option temp={{ p.temp }}
alter VP sin = [ 0 {{ p.amplitude_V / 2 }} {{ p.frequency_Hz }} ]
alter VN sin = [ 0 {{ -p.amplitude_V / 2 }} {{ p.frequency_Hz }} ]
tran {{ tstep }} {{ tstop }} 0 {{ tstep }} uic
let m_tend = time[length(time)-1]
* current into the rail: ngspice's i(VF) is the current entering VF at its + node (the rail)
{% for v in iv.levels %}meas tran m_i{{ loop.index0 }} avg i(VF) from={{ (loop.index * iv.hold) - iv.cycles * period }} to={{ loop.index * iv.hold }}
{% endfor -%}
echo "@@ {{ tag }} t_end=$&m_tend t_stop={{ tstop }}{% for v in iv.levels %} i{{ loop.index0 }}=$&m_i{{ loop.index0 }}{% endfor %}"
let m_i_2v = m_i{{ iv.levels.index(2.0) }}
echo "@@ {{ tag }} i_2v=$&m_i_2v"
{%- endcall %}
quit
.endc
.end
