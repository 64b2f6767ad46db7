* {{ title }}
* Bench: stimulator accuracy AND charge balance on one transient per point. Rendered by aver_rect.engine.
* Per point: power up, cathodic phase, gap, anodic phase into the electrode model (1 kOhm + 10 nF), then
* shorting. Accuracy: the electrode current's min and max over each phase (after the settling window) and
* each phase's whole charge / phase width against 5 uA x code (code_error = the extreme of the six, %).
* Charge: |Qc + Qa| / |Qc| (%), residual electrode voltage before and after shorting. Macros:
* _stimulator_pulse.j2. vr_mV: the reference's I*R drop (shows the resistor mismatch is drawn in Monte Carlo).
{% import "_stimulator_pulse.j2" as m -%}
{% from "_kit.j2" import each_point -%}
{{ corner_libs }}
.include {{ cell_path }}

{{ m.stimulus(points[0].t, points, setup.iref_A, cell_name, setup.electrode_ohm, setup.electrode_F) }}

.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
* options after each reset: reset restores the deck's defaults (trapezoidal, reltol 1e-3; seen as +/-10 % ringing)
{{ m.options() }}
{{ m.setup(p) }}
{{ m.tran(p.t, p.t.s1, step_scale) }}
{{ m.linearity(p, p.t, setup.lsb_A, tag) }}
{{ m.charge(p, p.t, tag) }}
let vrr = v(iref) - v(xdut.xdac.b)
meas tran m_vr avg vrr from={{ p.t.c0 + p.t.settle }} to={{ p.t.c1 }}
let m_vr_mv = 1000*m_vr
echo "@@ {{ tag }} vr_mV=$&m_vr_mv t_stop={{ p.t.s1 }}"
{%- endcall %}
quit
.endc
.end
