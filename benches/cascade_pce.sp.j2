* {{ title }}
* Bench: cascade PCE, Vout, ripple, start-up, peak rail (start-up overshoot included), per-device stress and
* cap_cmim voltage. Rendered by aver_rect.engine; one corner per deck, every point in the control loop.
* Input amplitude A = peak of V(RFP)-V(RFN): each side is driven with A/2 in antiphase.
{% from "_kit.j2" import each_point, running_max -%}
{% from "_rectifier_point.j2" import point -%}
{{ corner_libs }}
* isolbox (isolated p-well of stage 2): the PDK's diode model, typical section (no spec row depends on it)
.lib cornerDIO.lib dio_tt
.include {{ cell_path }}

XDUT RFP RFN VOUT 0 {{ cell_name }}
* ideal bench elements: differential drive and load
VP RFP 0 dc 0 sin(0 {{ points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
RL VOUT 0 {{ points[0].load_ohm }}
{% set lets, mos, caps = device_stress({"RFP": "RFP", "RFN": "RFN", "VOUT": "VOUT", "VSS": "0"}) %}
.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
{{ point(p, tag, step_scale, stress=False) }}
* the rail over the whole transient from a discharged output: the limiter must hold start-up overshoot too
meas tran m_vpeak max v(VOUT)
* every device of the cell over the whole transient (aver_rect.cells.stress_lets)
{% for line in lets %}{{ line }}
{% endfor -%}
{{ running_max("m_stress", mos) }}
{{ running_max("m_cap_v", caps) }}
echo "@@ {{ tag }} vpeak=$&m_vpeak stress=$&m_stress cap_v=$&m_cap_v"
echo "@@ {{ tag }}{% for s in mos + caps %} {{ s }}=$&{{ s }}{% endfor %}"
{% if p.waves and runs == [none] %}wrdata {{ corner.tag }}_{{ p.id }}_waves.txt v(VOUT) v(RFP) v(RFN)
{% endif %}
{%- endcall %}
quit
.endc
.end
