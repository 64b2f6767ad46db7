* {{ title }}
* Bench: stimulator accuracy AND charge balance on one transient per point (the corner runs use it in place
* of stimulator_linearity + stimulator_charge when both are asked for the same points: half the transients).
* The stimulus is the charge bench's; up to the end of the linearity window (anodic end + 2 us) it is the
* linearity bench's too (shorting starts {{ (t.s0 - t.a1) * 1e6 }} us after the anodic phase), and both measurement
* blocks are the same macros (_stimulator_pulse.j2), so each gives the numbers of its own bench.
{% import "_stimulator_pulse.j2" as m -%}
.lib cornerMOShv.lib mos_{{ corner.mos }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.lib cornerRES.lib res_{{ corner.res }}
.include {{ cell_path }}

{{ m.stimulus(t, points, iref, cell_name, r_el, c_el) }}

.control
set noaskquit
{{ m.options() }}
{% for p in points %}
{{ m.setup(p) }}
{{ m.tran(t, t.s1) }}
{{ m.linearity(p, t, lsb, p.id) }}
{{ m.charge(p, t, p.id) }}
destroy all
{% endfor %}
quit
.endc
.end
