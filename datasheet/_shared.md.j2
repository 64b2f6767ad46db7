{#- Shared pieces of every block's datasheet (rendered by aver_rect.datasheet): each figure beside its limit
    and the brief's figure, so every datasheet reads the same way. -#}

{% macro value(v) %}{{ v.value | num }} {{ v.row.unit }}{% endmacro %}

{#- The block's verdict over `scope`; when it fails, each failing row with its worst figure, where, and whether
    the unmet list (spec/unmet.yaml) holds it. -#}
{% macro overall(passed, verdicts, extra, lay, scope, listed) %}
**Overall: {{ "PASS" if passed else "FAIL" }}** ({{ scope }}).
{% for v in verdicts + extra if v.counts and not v.passed %}
- Not met: {{ v.row.id }} ({{ v.row.figure }}) {{ value(v) if v.value is not none else "no result" }} {{ v.where }}, limit {{ v.row.limit | bound(v.row.unit) }}{{ "; listed in spec/unmet.yaml" if v.row.id in listed else "; NOT on the unmet list" }}.
{% endfor %}
{% if lay and not lay.passed %}
- Not met: the layout sign-off ({{ lay.failures | join("; ") }}).
{% endif %}
{% endmacro %}

{% macro rows_table(verdicts, extra, lay) %}
| row | figure | condition | worst at | measured | limit | brief | margin | points | verdict |
|---|---|---|---|---|---|---|---|---|---|
{% for v in verdicts %}
{% if v.counts %}
| {{ v.row.id }} | {{ v.row.figure }} | {{ condition_text(v.row) }} | {{ v.where }} | {{ value(v) }} | {{ v.row.limit | bound(v.row.unit) }} | {{ v.row.brief | bound(v.row.unit) if v.row.brief else "— (added)" }} | {{ v.margin | num("%+.3g") }} | {{ v.n_points }} / {{ v.corners }} corners | **{{ "PASS" if v.passed else "FAIL" }}**{{ " (revised)" if v.row.status == "revised" }} |
{% elif v.row.id == "area" and lay %}
| {{ v.row.id }} | {{ v.row.figure }} | layout bounding box | {{ "%.1f × %.1f µm" | format(lay.area.w_um, lay.area.h_um) }} | {{ "%.4f" | format(lay.area.mm2) }} mm2 | {{ v.row.limit | bound(v.row.unit) }} | {{ v.row.brief | bound(v.row.unit) if v.row.brief else "— (added)" }} | {{ "%+.4f" | format(v.row.limit.max - lay.area.mm2) }} | layout | **{{ "PASS" if lay.area.ok else "FAIL" }}** |
{% else %}
| {{ v.row.id }} | {{ v.row.figure }} | — | {{ v.where }} | — | {{ v.row.limit | bound(v.row.unit) }} | {{ v.row.brief | bound(v.row.unit) if v.row.brief else "— (added)" }} | — | — | not measured here |
{% endif %}
{% endfor %}
{% for v in extra %}
| {{ v.row.id }} | {{ v.row.figure }} | {{ v.row.brief_line }} | {{ v.where }} | {{ value(v) }} | {{ v.row.limit | bound(v.row.unit) }} | — ({{ v.row.status }}) | {{ v.margin | num("%+.3g") }} | {{ v.n_points }} / {{ v.corners }} corners | **{{ "PASS" if v.passed else "FAIL" }}** |
{% endfor %}

{% for v in verdicts + extra if v.notes %}
{% for n in v.notes %}
- {{ v.row.id }}: {{ n }}
{% endfor %}
{% endfor %}
{% for v in verdicts if v.row.status == "revised" %}
- {{ v.row.id }} was revised once at milestone 1 (brief {{ v.row.brief | bound(v.row.unit) }} → limit {{ v.row.limit | bound(v.row.unit) }}): {{ v.row.reason }}
{% endfor %}
{% endmacro %}

{% macro corner_table(corners, verdicts) %}
{% set ids = verdicts | selectattr("counts") | map(attribute="row.id") | list %}
| corner |{% for v in verdicts if v.counts %} {{ v.row.id }} ({{ v.row.unit }}) |{% endfor %}

|---|{% for i in ids %}---|{% endfor %}

{% for corner, vs in corners %}
| {{ corner }} |{% for i in ids %}{% set v = vs.get(i) %} {{ (v.value | num) if v and v.n_points else "—" }}{{ " FAIL" if v and v.n_points and not v.passed }} |{% endfor %}

{% endfor %}
{% endmacro %}

{% macro mc_section(y, yield_line, mc_png, seeds) %}
Fixed seeds {{ seeds[0] }} … {{ seeds[1] }} (`setseed` right before `reset`, one ngspice per chunk of runs), the PDK's
mismatch sections at the typical corner; process spread is covered by the corners (a `*_stat` and a `*_mismatch`
section loaded together silently remove the variation). A run passes when every row whose condition holds its
points passes.

```
{{ yield_line }}
```

![Monte Carlo]({{ mc_png }})
{% endmacro %}

{% macro every_line(lines) %}
```
{% for l in lines %}
{{ l }}
{% endfor %}
```
{% endmacro %}

{% macro signoff_section(lay, block) %}
{% if lay %}
![layout](img/{{ block }}_layout.png)

| check | result |
|---|---|
| DRC, PDK KLayout deck, main + maximal + antenna (density not applied: a block, not a finished tile; the deck's own `--no_density` switch); a verdict only when every rule table of that full deck reported | {{ lay.drc.errors if lay.drc.errors is defined else "—" }} errors{{ ", all %d rule tables reported" % (lay.drc.tables | length) if lay.drc.tables is defined }} — **{{ "PASS" if lay.drc.ok else "FAIL" }}** |
| LVS, PDK KLayout deck, against the cell netlists: each cell's port order as the spec's pins, every circuit pair, every pin by name, W/L and cap w/l/m, every MOS's finger count (the layout's gates per device from the lvsdb against the netlist's ng), the PDK run's own outcome | **{{ "PASS" if lay.lvs.ok else "FAIL" }}** {{ lay.lvs.message }} |
| Guard rings closed and enclosing every gate (own check) | **{{ "PASS" if lay.ring.ok else "FAIL" }}** {{ lay.ring.message }} |
{% for name, c in lay.checks.items() if c is mapping %}
| Block check `{{ name }}` | **{{ "PASS" if c.ok else "FAIL" }}** {{ c.message }} |
{% endfor %}
| Area (bounding box, caps included) | {{ "%.4f" | format(lay.area.mm2) }} mm² ≤ {{ lay.area.limit_mm2 }} mm² — **{{ "PASS" if lay.area.ok else "FAIL" }}** |

Extracted netlists against the schematic: Magic C-only (`cthresh 0`) and R+C (`extresist` on a flattened copy;
see `layout/README.md` for why Magic and not KLayout-PEX), the same benches at the spec's conditions, judged
against every row (a row that fails extracted fails sign-off, but for a listed miss of spec/unmet.yaml that fails on the schematic as well).
{% if lay.pex.rows is defined %}
Corners and temperatures (typical and where the full schematic run is worst): {{ lay.pex.plan }}.

| row | schematic | C-only | R+C | Δ C-only | Δ R+C | limit | verdict (all three) | worst point (R+C) |
|---|---|---|---|---|---|---|---|---|
{% for r in lay.pex.rows %}
| {{ r.id }} | {{ r.schematic.value | num }} {{ r.unit }} | {{ r.c.value | num }} {{ r.unit }} | {{ r.rc.value | num }} {{ r.unit }} | {{ r.diff_c | num("%+.3g") }} | {{ r.diff_rc | num("%+.3g") }} | {{ r.limit | bound(r.unit) }} | **{{ "PASS" if r.passed else "FAIL" }}** | {{ r.rc.where }} |
{% endfor %}

Wiring per net (R+C extraction): largest resistance from the net's pin to any of its nodes, and its capacitance.

| net | R max (Ω) | C, R+C (fF) | C, C-only (fF) |
|---|---|---|---|
{% for n, st in lay.pex.extract.rc.stats.nets.items() %}
| {{ n }} | {{ "%.1f" | format(st.r_max_ohm) }} | {{ "%.0f" | format(st.c_fF) }} | {{ "%.0f" | format(lay.pex.extract.c.stats.nets[n].c_fF) if n in lay.pex.extract.c.stats.nets else "—" }} |
{% endfor %}
{% else %}
Extraction or re-simulation FAILED: {{ lay.pex.message }}
{% endif %}

{% if lay.failures %}
Sign-off failures:
{% for f in lay.failures %}
- {{ f }}
{% endfor %}
{% endif %}
{% else %}
No layout of this block yet.
{% endif %}
{% endmacro %}
