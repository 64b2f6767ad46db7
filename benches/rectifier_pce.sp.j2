* {{ title }}
* Bench: rectifier PCE, Vout, ripple, start-up and device stress. Rendered by aver_rect.engine.
* One corner per deck (one model load); every point of the deck runs in the control loop below.
* Input amplitude A = peak of V(RFP)-V(RFN): each side is driven with A/2 in antiphase.
{% from "_kit.j2" import each_point -%}
{% from "_rectifier_point.j2" import point -%}
{{ corner_libs }}
.include {{ cell_path }}

XDUT RFP RFN VOUT 0 {{ cell_name }}
* ideal bench elements: differential drive and load
VP RFP 0 dc 0 sin(0 {{ points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
RL VOUT 0 {{ points[0].load_ohm }}

.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
{{ point(p, tag, step_scale) }}
{% if p.waves and runs == [none] %}wrdata {{ corner.tag }}_{{ p.id }}_waves.txt v(VOUT) v(RFP) v(RFN)
{% endif %}
{%- endcall %}
quit
.endc
.end
