* {{ title }}
* Bench: rectifier Monte Carlo with the PDK's mismatch statistics (mos_tt_mismatch, cap_typ_mismatch).
* Fixed seeds: run k uses seed {{ seed0 }} + k; `setseed` right before `reset` re-draws every agauss value,
* so the same seed gives the same numbers on every run. One model load for all runs of this deck.
{% from "_rectifier_point.j2" import point -%}
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.include {{ cell_path }}

XDUT RFP RFN VOUT 0 {{ cell_name }}
VP RFP 0 dc 0 sin(0 {{ points[0].amp / 2 }} {{ points[0].freq }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amp / 2 }} {{ points[0].freq }})
RL VOUT 0 {{ points[0].load }}

.control
set noaskquit
{% for run in runs %}
* ==== Monte Carlo run {{ run }}: seed {{ seed0 + run }}
setseed {{ seed0 + run }}
reset
{% for p in points %}
{{ point(p, "mc" ~ run ~ "_" ~ p.id, False) }}
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
