* {{ title }}
* Bench: rectifier PCE, Vout, ripple, start-up and device stress. Rendered by aver_rect.bench.
* One corner per deck (one model load); every point of the corner runs in the control loop below.
* Input amplitude A = peak of V(RFP)-V(RFN): each side is driven with A/2 in antiphase.
{% from "_rectifier_point.j2" import point -%}
.lib cornerMOShv.lib mos_{{ corner.mos }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.include {{ cell_path }}

XDUT RFP RFN VOUT 0 {{ cell_name }}
* ideal bench elements: differential drive and load
VP RFP 0 dc 0 sin(0 {{ points[0].amp / 2 }} {{ points[0].freq }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amp / 2 }} {{ points[0].freq }})
RL VOUT 0 {{ points[0].load }}

.control
set noaskquit
{% for p in points %}
* ---- point {{ p.id }}: A={{ p.amp }} V, f={{ p.freq }} Hz, RL={{ p.load }} Ohm, T={{ p.temp }} C
{{ point(p, p.id, stress) }}
{% if p.waves %}wrdata {{ p.id }}_waves.txt v(VOUT) v(RFP) v(RFN)
{% endif %}destroy all
{% endfor %}
quit
.endc
.end
