* {{ title }}
* Bench: stimulator output compliance. Rendered by aver_rect.engine from benches/stimulator_compliance.sp.j2.
* DC, cathodic phase on: the electrode is replaced by a voltage source VEL (ELB - ELA) swept 0 .. VDD;
* v_comp = the lowest VEL at which |I / (5 uA x code) - 1| reaches 5 % (the highest electrode voltage the
* code holds within +/-5 %); err0 = the error at VEL = 0 (in %).
{% from "_kit.j2" import each_point -%}
{{ corner_libs }}
.include {{ cell_path }}

VDD vdd 0 dc {{ points[0].supply_V }}
IREF vdd iref dc {{ setup.iref_A }}
XDUT vdd 0 iref b0 b1 b2 b3 vdd 0 0 0 ela elb {{ cell_name }}
{% for k in range(4) %}VC{{ k }} c{{ k }} 0 dc 0
BB{{ k }} b{{ k }} 0 v = v(vdd)*v(c{{ k }})
{% endfor %}VEL elb ela dc 0

.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
{% set code = p.code if p.code is defined else 15 %}
* VDD={{ p.supply_V }} V, code {{ code }}, T={{ p.temp }} C
option temp={{ p.temp }}
alter VDD dc = {{ p.supply_V }}
{% for k in range(4) %}alter VC{{ k }} dc = {{ (code // 2 ** k) % 2 }}
{% endfor %}dc VEL 0 {{ p.supply_V }} 0.005
* last swept voltage: an aborted sweep stops short of VDD (the kit rejects the point)
let m_vend = v(elb)[length(v(elb))-1] - v(ela)[length(v(ela))-1]
let err = 100*abs(i(VEL)/({{ setup.lsb_A }}*{{ p.code }}) - 1)
meas dc m_vc when err=5 rise=1
meas dc m_e0 find err at=0
echo "@@ {{ tag }} v_comp=$&m_vc err0=$&m_e0 v_end=$&m_vend v_stop={{ p.supply_V }}"
{% if p.dump is defined and p.dump %}let vel = v(elb) - v(ela)
let iout = 1e6*i(VEL)
wrdata {{ corner.tag }}_{{ p.id }}_iv.txt iout
{% endif %}{%- endcall %}
quit
.endc
.end
