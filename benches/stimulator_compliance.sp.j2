* {{ title }}
* Bench: stimulator output compliance. Rendered by aver_rect.stimulator from benches/stimulator_compliance.sp.j2.
* DC, cathodic phase on: the electrode is replaced by a voltage source VEL (ELB - ELA) swept 0 .. VDD;
* v_comp = the lowest VEL at which |I / (5 uA x code) - 1| reaches 5 % (the highest electrode voltage the
* code holds within +/-5 %); err0 = the error at VEL = 0 (in %).
.lib cornerMOShv.lib mos_{{ corner.mos }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.lib cornerRES.lib res_{{ corner.res }}
.include {{ cell_path }}

VDD vdd 0 dc {{ points[0].vdd }}
IREF vdd iref dc {{ iref }}
XDUT vdd 0 iref b0 b1 b2 b3 vdd 0 0 0 ela elb {{ cell_name }}
{% for k in range(4) %}VC{{ k }} c{{ k }} 0 dc 0
BB{{ k }} b{{ k }} 0 v = v(vdd)*v(c{{ k }})
{% endfor %}VEL elb ela dc 0

.control
set noaskquit
{% for p in points %}
* ---- point {{ p.id }}: VDD={{ p.vdd }} V, code {{ p.code }}, T={{ p.temp }} C
option temp={{ p.temp }}
alter VDD dc = {{ p.vdd }}
{% for k in range(4) %}alter VC{{ k }} dc = {{ (p.code // 2 ** k) % 2 }}
{% endfor %}dc VEL 0 {{ p.vdd }} 0.005
* last swept voltage: an aborted sweep stops short of VDD (the kit rejects the point)
let m_vend = v(elb)[length(v(elb))-1] - v(ela)[length(v(ela))-1]
let err = 100*abs(i(VEL)/({{ lsb }}*{{ p.code }}) - 1)
meas dc m_vc when err=5 rise=1
meas dc m_e0 find err at=0
echo "@@ {{ p.id }} v_comp=$&m_vc err0=$&m_e0 v_end=$&m_vend"
{% if dump is defined and dump %}let vel = v(elb) - v(ela)
let iout = 1e6*i(VEL)
wrdata {{ dump }}_{{ p.id }}.txt iout
{% endif %}destroy all
{% endfor %}
quit
.endc
.end
