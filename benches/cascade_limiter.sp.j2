* {{ title }}
* Bench: the shunt limiter alone (cells/ovlim.spice, included by the cascade cell), its DC current against the
* rail. trip = rail voltage where the limiter sinks 1 mA; i_2v2 / i_2v35 = its current below the trip (a loss).
{% from "_kit.j2" import each_point -%}
{{ corner_libs }}
.include {{ cell_path }}

XLIM VOUT 0 ovlim
* ideal bench element: the rail, swept
VR VOUT 0 dc 2.0
.control
set noaskquit
{% call(p, tag) each_point(points, runs, seed0) %}
option temp={{ p.temp }}
dc VR {{ lim.v0 }} {{ lim.v1 }} {{ lim.dv }}
* current sunk by the limiter = current leaving VR's + node into the rail
let il = -i(VR)
let m_vend = v(VOUT)[length(v(VOUT))-1]
meas dc m_trip when il={{ lim.i_trip }} rise=1
meas dc m_i22 find il at=2.2
meas dc m_i235 find il at=2.35
let m_i22_uA = 1e6*m_i22
let m_i235_uA = 1e6*m_i235
echo "@@ {{ tag }} trip=$&m_trip i_2v2_uA=$&m_i22_uA i_2v35_uA=$&m_i235_uA v_end=$&m_vend v_stop={{ lim.v1 }}"
{%- endcall %}
quit
.endc
.end
