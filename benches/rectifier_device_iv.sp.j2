* {{ title }}
* Bench: I-V of the rectifier's switch devices (sizes as in the cell) in the forward (on) state and in
* the reverse-bias state with the gate below the source (negative gate bias, as the cross-coupling gives
* the off device near the peak of the opposite node). One MOS corner per deck, every temperature inside.
* NMOS: source 0, drain swept. PMOS: mirrored (source 0, drain and gate negative), magnitudes reported.
* Per point: R_on = V_on / I(|Vgs| = max bias, |Vds| = V_on); I_rev = |I(Vgs = min bias, |Vds| = V_rev)|.
{% from "_kit.j2" import each_point -%}
{{ corner_libs }}
XN dn gn 0 0 sg13_hv_nmos w={{ s.wn }}u l={{ s.ln }}u ng={{ s.ngn|int }}
XP dp gp 0 0 sg13_hv_pmos w={{ s.wp }}u l={{ s.lp }}u ng={{ s.ngp|int }}
VDN dn 0 0
VGN gn 0 0
VDP dp 0 0
VGP gp 0 0

.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
option temp={{ p.temp }}
{% for vg in iv.gate_biases %}
* |Vgs| = {{ vg }} V ({{ 'forward' if vg > 0 else 'reverse/off' }})
alter VGN dc = {{ vg }}
alter VGP dc = {{ -vg }}
dc VDN {{ iv.vds_min }} {{ iv.vds_max }} {{ iv.vds_step }}
let in_a = -i(VDN)
meas dc m_n_lo find in_a at={{ iv.v_on }}
meas dc m_n_hi find in_a at={{ iv.v_rev }}
wrdata {{ corner.tag }}_{{ tag }}_n_vg{{ '%g' % vg }}.txt in_a
{% if vg == iv.gate_biases|max %}let m_ron_n = {{ iv.v_on }}/m_n_lo
set ron_n = "$&m_ron_n"
{% endif %}{% if vg == iv.gate_biases|min %}let m_irev_n = abs(m_n_hi)
set irev_n = "$&m_irev_n"
{% endif %}destroy all
dc VDP {{ -iv.vds_max }} {{ -iv.vds_min }} {{ iv.vds_step }}
let ip_a = i(VDP)
meas dc m_p_lo find ip_a at={{ -iv.v_on }}
meas dc m_p_hi find ip_a at={{ -iv.v_rev }}
wrdata {{ corner.tag }}_{{ tag }}_p_vg{{ '%g' % vg }}.txt ip_a
{% if vg == iv.gate_biases|max %}let m_ron_p = {{ iv.v_on }}/abs(m_p_lo)
set ron_p = "$&m_ron_p"
{% endif %}{% if vg == iv.gate_biases|min %}let m_irev_p = abs(m_p_hi)
set irev_p = "$&m_irev_p"
{% endif %}destroy all
{% endfor %}
echo "@@ {{ tag }} ron_n=$ron_n ron_p=$ron_p irev_n=$irev_n irev_p=$irev_p"
unset ron_n ron_p irev_n irev_p
{%- endcall %}
quit
.endc
.end
