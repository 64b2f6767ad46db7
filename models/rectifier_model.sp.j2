* {{ title }}
* Bench: rectifier PCE and Vout of the Verilog-A model. The same drive, load, transient and measurements as
* benches/rectifier_pce.sp.j2 (the point macro is shared: benches/_rectifier_point.j2); no PDK libraries:
* the cell file below holds the wrapper subckt rectifier around the OSDI device.
{% from "_rectifier_point.j2" import point -%}
.include {{ cell_path }}

XDUT RFP RFN VOUT 0 {{ cell_name }}
VP RFP 0 dc 0 sin(0 {{ points[0].amp / 2 }} {{ points[0].freq }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amp / 2 }} {{ points[0].freq }})
RL VOUT 0 {{ points[0].load }}

.control
pre_osdi {{ osdi }}
set noaskquit
{% for p in points %}
* ---- point {{ p.id }}: A={{ p.amp }} V, f={{ p.freq }} Hz, RL={{ p.load }} Ohm, T={{ p.temp }} C
{{ point(p, p.id, False) }}
destroy all
{% endfor %}
quit
.endc
.end
