* {{ title }}
* Bench: hybrid rectifier PCE, Vout, ripple, start-up, auxiliary current, mode, device stress, and the plain cell
* (cells/rectifier.spice) driven alike in the same deck (same corner, temperature, amplitude): dpce = PCE(hybrid)
* - PCE(plain). Rendered by aver_rect.engine; one corner per deck, every point in the control loop.
* Input amplitude A = peak of V(RFP)-V(RFN): each side is driven with A/2 in antiphase.
{% from "_kit.j2" import each_point, running_max -%}
{% from "_rectifier_point.j2" import point -%}
{{ corner_libs }}
{% if "res" not in libraries %}
* the cell's rhigh resistors: cornerRES typical (the block's corners are MOS x CAP)
.lib cornerRES.lib res_typ
{% endif %}
.include {{ cell_path }}
.include {{ plain_path }}
* the comparator edges are fast against the RF period: gear integration (trap lost its step at the edges)
.option method=gear

* the cell's core with its auxiliary supply VA on a 0 V ammeter from VOUT (bench element); hybrid.spice ties VA
* to VOUT directly, nothing else differs
XDUT RFP RFN VOUT 0 VA {{ cell_name }}_core
VAUX VOUT VA 0
* ideal bench elements: differential drive and load
VP RFP 0 dc 0 sin(0 {{ points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
RL VOUT 0 {{ points[0].load_ohm }}
* the plain cell, driven alike
XREF RP RN VR 0 rectifier
VRP RP 0 dc 0 sin(0 {{ points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
VRN RN 0 dc 0 sin(0 {{ -points[0].amplitude_V / 2 }} {{ points[0].frequency_Hz }})
RLR VR 0 {{ points[0].load_ohm }}
{% set lets, mos, caps = core_stress(cell_path, cell_name, {"RFP": "RFP", "RFN": "RFN", "VOUT": "VOUT", "VSS": "0", "VA": "VA"}) %}
.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
alter VRP sin = [ 0 {{ p.amplitude_V / 2 }} {{ p.frequency_Hz }} ]
alter VRN sin = [ 0 {{ -p.amplitude_V / 2 }} {{ p.frequency_Hz }} ]
alter RLR {{ p.load_ohm }}
{{ point(p, tag, step_scale, stress=False) }}
* the plain cell over the same window
let pinr = -v(RP)*i(VRP) - v(RN)*i(VRN)
let ploadr = v(VR)*v(VR)/{{ p.load_ohm }}
meas tran m_einr integ pinr from={{ p.t0 }} to={{ p.t1 }}
meas tran m_eloadr integ ploadr from={{ p.t0 }} to={{ p.t1 }}
meas tran m_vout_plain avg v(VR) from={{ p.t0 }} to={{ p.t1 }}
let m_pce_plain = 100*m_eloadr/m_einr
let m_dpce = m_pce - m_pce_plain
* auxiliary circuits (bias, comparators, drivers, mode control, pump): their power from VOUT over the input power
let paux = v(VOUT)*i(VAUX)
meas tran m_eaux integ paux from={{ p.t0 }} to={{ p.t1 }}
meas tran m_iaux avg i(VAUX) from={{ p.t0 }} to={{ p.t1 }}
let m_aux = 100*m_eaux/m_ein
let m_iaux_ua = 1e6*m_iaux
* mode over the window: 0 = passive, 1 = active (ENA of the mode control against VOUT)
meas tran m_ena avg v(xdut.ena) from={{ p.t0 }} to={{ p.t1 }}
let m_mode = m_ena/m_vout
* every device of the cell over the whole transient (aver_rect.cells.stress_lets)
{% for line in lets %}{{ line }}
{% endfor -%}
{{ running_max("m_stress", mos) }}
echo "@@ {{ tag }} pce_plain=$&m_pce_plain vout_plain=$&m_vout_plain dpce=$&m_dpce aux=$&m_aux iaux_uA=$&m_iaux_ua mode=$&m_mode stress=$&m_stress"
echo "@@ {{ tag }}{% for s in mos + caps %} {{ s }}=$&{{ s }}{% endfor %}"
{% if p.waves and runs == [none] %}wrdata {{ corner.tag }}_{{ p.id }}_waves.txt v(VOUT) v(RFP) v(RFN) v(VR) v(xdut.ena)
{% endif %}
{%- endcall %}
quit
.endc
.end
