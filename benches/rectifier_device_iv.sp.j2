* {{ title }}
* Bench: I-V of the rectifier's switch devices (sizes as in the cell) in the forward (on) state and in
* the reverse-bias state with the gate below the source (negative gate bias, as the cross-coupling gives
* the off device near the peak of the opposite node). One corner per deck, all temperatures inside.
* NMOS: source 0, drain swept. PMOS: mirrored (source 0, drain and gate negative), magnitudes reported.
.lib cornerMOShv.lib mos_{{ corner.mos }}
XN dn gn 0 0 sg13_hv_nmos w={{ s.wn }}u l={{ s.ln }}u ng={{ s.ngn|int }}
XP dp gp 0 0 sg13_hv_pmos w={{ s.wp }}u l={{ s.lp }}u ng={{ s.ngp|int }}
VDN dn 0 0
VGN gn 0 0
VDP dp 0 0
VGP gp 0 0

.control
set noaskquit
{% for t in temps %}
option temp={{ t }}
{% for vg in gate_biases %}
* ---- T={{ t }} C, |Vgs| = {{ vg }} V (sign: {{ 'forward' if vg > 0 else 'reverse/off' }})
alter VGN dc = {{ vg }}
alter VGP dc = {{ -vg }}
dc VDN {{ vds_min }} {{ vds_max }} {{ vds_step }}
let in_a = -i(VDN)
meas dc m_n_lo find in_a at={{ v_on }}
meas dc m_n_hi find in_a at={{ v_rev }}
wrdata {{ tag }}_n_t{{ '%g' % t }}_vg{{ '%g' % vg }}.txt in_a
echo "@@ t{{ '%g' % t }}_vg{{ '%g' % vg }} n_lo=$&m_n_lo n_hi=$&m_n_hi"
destroy all
dc VDP {{ -vds_max }} {{ -vds_min }} {{ vds_step }}
let ip_a = i(VDP)
meas dc m_p_lo find ip_a at={{ -v_on }}
meas dc m_p_hi find ip_a at={{ -v_rev }}
wrdata {{ tag }}_p_t{{ '%g' % t }}_vg{{ '%g' % vg }}.txt ip_a
echo "@@ t{{ '%g' % t }}_vg{{ '%g' % vg }} p_lo=$&m_p_lo p_hi=$&m_p_hi"
destroy all
{% endfor %}
{% endfor %}
quit
.endc
.end
