* {{ title }}
* Bench: stimulator charge balance and residual electrode voltage. Rendered by aver_rect.stimulator from
* benches/stimulator_charge.sp.j2. One corner per deck; every (VDD, code, temperature) point in the loop.
* Per point: full biphasic pulse (cathodic, gap, anodic) then electrode shorting, into 1 kOhm + 10 nF.
* Qc, Qa: charge through the electrode over the cathodic and anodic halves (edges included);
* imbalance = |Qc + Qa| / |Qc| in %; residual = voltage on the 10 nF after the anodic phase (mV) and after
* {{ (t.s1 - t.s0) * 1e6 }} us of shorting. Text shared: _stimulator_pulse.j2.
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
{{ m.charge(p, t, p.id) }}
destroy all
{% endfor %}
quit
.endc
.end
