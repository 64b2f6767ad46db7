{#- Shared pieces of every block's datasheet (rendered by aver_rect.datasheet): each figure beside its limit
    and the brief's figure, so every datasheet reads the same way. -#}

{% macro value(v) %}{{ v.value | num }} {{ v.row.unit }}{% endmacro %}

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
| DRC, PDK KLayout deck, main + maximal + antenna (density not applied: a block, not a finished tile; deck's own `--no_density` switch) | {{ lay.drc.errors }} errors — **{{ "PASS" if lay.drc.errors == 0 else "FAIL" }}** |
| LVS, PDK KLayout deck, against the cell netlist (pins by name, W/L/ng, cap w/l/m) | **{{ "match" if lay.lvs.match else "MISMATCH" }}** |
| Guard rings closed and enclosing every gate (own check) | **{{ "PASS" if lay.ring.ok else "FAIL" }}** |
| Area (bounding box, caps included) | {{ "%.4f" | format(lay.area.mm2) }} mm² ≤ {{ lay.area.limit_mm2 }} mm² — **{{ "PASS" if lay.area.ok else "FAIL" }}** |

Extracted netlist against the schematic: the same benches, at the typical corner and the block's extreme corners,
every temperature of the rows, judged against the same rows.

| row | schematic worst | extracted worst | difference | limit | verdict (extracted) |
|---|---|---|---|---|---|
{% for s, p in lay.rows %}
| {{ s.row.id }} | {{ value(s) }} | {{ value(p) }} | {{ ((p.value - s.value) | num("%+.3g")) if p.value is not none and s.value is not none else "—" }} | {{ p.row.limit | bound(p.row.unit) }} | **{{ "PASS" if p.passed else "FAIL" }}** |
{% endfor %}
{% else %}
No layout of this block yet.
{% endif %}
{% endmacro %}
