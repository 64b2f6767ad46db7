{#- One rectifier operating point: drive, transient from a discharged output, and every measurement.
    Used by rectifier_pce.sp.j2 (corner and Monte Carlo decks). Timing (p.tstep, p.t0, p.t1, p.tp, p.tstop)
    comes from aver_rect/blocks/rectifier.py; step_scale < 1 on a retry. -#}
{% macro point(p, tag, step_scale=1.0, stress=True) -%}
{% set tstep = p.tstep * step_scale -%}
option temp={{ p.temp }}
alter VP sin = [ 0 {{ p.amplitude_V / 2 }} {{ p.frequency_Hz }} ]
alter VN sin = [ 0 {{ -p.amplitude_V / 2 }} {{ p.frequency_Hz }} ]
alter RL {{ p.load_ohm }}
* start from a discharged output: the transient starts with every node at 0 V (uic)
tran {{ tstep }} {{ p.tstop }} 0 {{ tstep }} uic
* end time reached: an aborted transient leaves a short time vector (the kit rejects the point)
let m_tend = time[length(time)-1]
* input power of both sources, load power, over an integer number of settled cycles [t0, t1]
let pin = -v(RFP)*i(VP) - v(RFN)*i(VN)
let pload = v(VOUT)*v(VOUT)/{{ p.load_ohm }}
meas tran m_ein integ pin from={{ p.t0 }} to={{ p.t1 }}
meas tran m_eload integ pload from={{ p.t0 }} to={{ p.t1 }}
meas tran m_vout avg v(VOUT) from={{ p.t0 }} to={{ p.t1 }}
meas tran m_vprev avg v(VOUT) from={{ p.tp }} to={{ p.t0 }}
meas tran m_vmax max v(VOUT) from={{ p.t0 }} to={{ p.t1 }}
meas tran m_vmin min v(VOUT) from={{ p.t0 }} to={{ p.t1 }}
let m_v90 = 0.9*m_vout
meas tran m_t_startup when v(VOUT)=$&m_v90 rise=1
let m_pce = 100*m_eload/m_ein
let m_ripple = 1000*(m_vmax-m_vmin)
let m_t_us = 1e6*m_t_startup
* drift of Vout between the last two windows, percent: the kit rejects a point that has not settled
let m_drift = 100*abs(m_vout-m_vprev)/abs(m_vout)
echo "@@ {{ tag }} pce=$&m_pce vout=$&m_vout ripple=$&m_ripple t_startup=$&m_t_us drift=$&m_drift t_end=$&m_tend t_stop={{ p.tstop }}"
{% if stress -%}
* device stress over the whole transient, start-up included (X, Y: the cell's coupled nodes)
* NMOS: Vgs = V(Y), Vds = V(X); PMOS: Vgs = V(Y)-V(VOUT), Vds = V(X)-V(VOUT); both: Vgd = V(Y)-V(X)
let s_n_vgs = abs(v(xdut.y))
let s_n_vds = abs(v(xdut.x))
let s_p_vgs = abs(v(xdut.y)-v(VOUT))
let s_p_vds = abs(v(xdut.x)-v(VOUT))
let s_vgd = abs(v(xdut.y)-v(xdut.x))
meas tran m_n_vgs max s_n_vgs
meas tran m_n_vds max s_n_vds
meas tran m_p_vgs max s_p_vgs
meas tran m_p_vds max s_p_vds
meas tran m_vgd max s_vgd
let m_stress = max(max(max(m_n_vgs, m_n_vds), max(m_p_vgs, m_p_vds)), m_vgd)
echo "@@ {{ tag }} n_vgs=$&m_n_vgs n_vds=$&m_n_vds p_vgs=$&m_p_vgs p_vds=$&m_p_vds vgd=$&m_vgd stress=$&m_stress"
{% endif -%}
{%- endmacro %}
