* {{ title }}
* Bench: stimulator Monte Carlo with the PDK's mismatch statistics (mos_tt_mismatch, res_typ_mismatch).
* Fixed seeds: run k uses seed {{ seed0 }} + k; `setseed` right before `reset` re-draws every agauss/gauss
* value, so the same seed gives the same numbers on every run. One model load for all runs of this deck.
* Per run and point: the accuracy and charge measurements of the corner benches (_stimulator_pulse.j2) on one
* transient, plus the reference's I*R drop (node IREF - node B, mV) to show the resistor mismatch is drawn.
{% import "_stimulator_pulse.j2" as m -%}
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ_mismatch
.include {{ cell_path }}

{{ m.stimulus(t, points, iref, cell_name, r_el, c_el) }}

.control
set noaskquit
{% for run in runs %}
* ==== Monte Carlo run {{ run }}: seed {{ seed0 + run }}
setseed {{ seed0 + run }}
reset
* options after reset: reset restores the deck's defaults (trapezoidal, reltol 1e-3; seen as +/-10 % ringing)
{{ m.options() }}
{% for p in points %}
{{ m.setup(p) }}
{{ m.tran(t, t.s1) }}
{{ m.linearity(p, t, lsb, "mc" ~ run ~ "_" ~ p.id) }}
{{ m.charge(p, t, "mc" ~ run ~ "_" ~ p.id) }}
let vrr = v(iref) - v(xdut.xdac.b)
meas tran m_vr avg vrr from={{ t.c0 + t.settle }} to={{ t.c1 }}
let m_vr_mv = 1000*m_vr
echo "@@ mc{{ run }}_{{ p.id }} vr_mV=$&m_vr_mv"
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
