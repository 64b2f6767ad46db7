* {{ title }}
* Bench: rectifier PCE, Vout, m_ripple and start-up. Rendered by aver_rect.bench from benches/rectifier_pce.sp.j2.
* One corner per deck (one model load); every point of the corner runs in the control loop below.
* Input amplitude A = peak of V(RFP)-V(RFN): each side is driven with A/2 in antiphase.
.lib cornerMOShv.lib mos_{{ corner.mos }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.include {{ cell_path }}

XDUT RFP RFN VOUT 0 {{ cell_name }}
* ideal bench elements: differential drive and load
VP RFP 0 dc 0 sin(0 {{ points[0].amp / 2 }} {{ points[0].freq }})
VN RFN 0 dc 0 sin(0 {{ -points[0].amp / 2 }} {{ points[0].freq }})
RL VOUT 0 {{ points[0].load }}

.control
set noaskquit
{% for p in points %}
* ---- point {{ p.id }}: A={{ p.amp }} V, f={{ p.freq }} Hz, RL={{ p.load }} Ohm, T={{ p.temp }} C
option temp={{ p.temp }}
alter VP sin = [ 0 {{ p.amp / 2 }} {{ p.freq }} ]
alter VN sin = [ 0 {{ -p.amp / 2 }} {{ p.freq }} ]
alter RL {{ p.load }}
* start from a discharged output: the transient starts with every node at 0 V (uic)
tran {{ p.tstep }} {{ p.tstop }} 0 {{ p.tstep }} uic
let pin = -v(RFP)*i(VP) - v(RFN)*i(VN)
let pload = v(VOUT)*v(VOUT)/{{ p.load }}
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
echo "@@ {{ p.id }} pce=$&m_pce vout=$&m_vout ripple=$&m_ripple t_startup=$&m_t_us drift=$&m_drift"
{% if save_waves %}wrdata {{ p.id }}.dat v(VOUT) v(RFP) v(RFN)
{% endif %}destroy all
{% endfor %}
quit
.endc
.end
