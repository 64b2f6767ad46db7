* {{ title }}
* Bench: stimulator accuracy. Rendered by aver_rect.stimulator from benches/stimulator_linearity.sp.j2.
* One corner per deck (one model load); every (VDD, code, temperature) point runs in the control loop.
* Per point: power up, cathodic phase, gap, anodic phase into the electrode model (1 kOhm + 10 nF).
* The electrode current is read through VM; its min and max over each phase (after {{ t.settle * 1e6 }} us)
* are compared with 5 uA x code, and so is each phase's whole charge (edges included) divided by the phase
* width: code_error is the extreme of these six deviations in % (signed). Text shared: _stimulator_pulse.j2.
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
{{ m.tran(t, t.a1 + 2e-6) }}
{{ m.linearity(p, t, lsb, p.id) }}
destroy all
{% endfor %}
quit
.endc
.end
