{#- Shared control-loop macros of every bench template (rendered by aver_rect.engine).

    each_point: one model load, every point of the deck in the control loop; for a Monte Carlo deck
    (runs = run numbers) every run draws its mismatch with `setseed seed0+run` right before `reset`, which
    is the only way ngspice repeats a draw; the caller's body is the point's analysis and measurements,
    echoed as "@@ <tag> key=value ..." (tag = point id, or mc<run>_<point id>). -#}
{% macro each_point(points, runs, seed0) -%}
{% for run in runs %}
{% if run is not none %}
* ==== Monte Carlo run {{ run }}: seed {{ seed0 + run }}
setseed {{ seed0 + run }}
reset
{% endif %}
{% for p in points %}
* ---- point {{ p.id }}
{{ caller(p, ("mc" ~ run ~ "_" ~ p.id) if run is not none else p.id) }}
destroy all
{% endfor %}
{% endfor %}
{%- endmacro %}

{#- name = the largest of a list of ngspice vectors, one `let` per vector: a nested max(a, max(b, ...)) takes
    ngspice a time exponential in its depth (40 levels did not finish in 20 CPU minutes) -#}
{% macro running_max(name, vectors) -%}
let {{ name }} = {{ vectors[0] }}
{% for v in vectors[1:] %}let {{ name }} = max({{ name }}, {{ v }})
{% endfor %}
{%- endmacro %}
