* {{ title }}
* Bench: rectifier PCE and Vout of the Verilog-A model. The same drive, load, transient and measurements as
* benches/rectifier_pce.sp.j2 (the point macro is shared: benches/_rectifier_point.j2); no PDK libraries:
* the cell file below holds the wrapper subckt rectifier around the OSDI device.
{% from "_rectifier_point.j2" import point -%}
.include {{ cell_path }}

XDUT RFP RFN VOUT 0 {{ cell_name }}
VP RFP 0 dc 0 sin(0 {{ points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
RL VOUT 0 {{ points[0].load_ohm }}

.control
pre_osdi {{ osdi }}
set noaskquit
{% for p in points %}
* ---- point {{ p.id }}: A={{ p.amplitude_V }} V, f={{ p.frequency_Hz }} Hz, RL={{ p.load_ohm }} Ohm, T={{ p.temp }} C
{{ point(p, p.id, 1.0, stress=False) }}
destroy all
{% endfor %}
quit
.endc
.end
