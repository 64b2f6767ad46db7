* SG13G2 hv device figures for the hand analysis: threshold, K' = mu*Cox and off current per um.
* Rendered by analysis/hand_analysis.py; one deck per corner and temperature.
.lib cornerMOShv.lib mos_{{ mos }}
.option temp={{ temp }}
XN dn gn 0 0 sg13_hv_nmos w={{ w }}u l={{ ln }}u ng=1
XP dp gp 0 0 sg13_hv_pmos w={{ w }}u l={{ lp }}u ng=1
VDN dn 0 {{ vlin }}
VGN gn 0 0
VDP dp 0 {{ -vlin }}
VGP gp 0 0
.control
* threshold from the PSP operating point at |Vgs| = 1 V, |Vds| = 50 mV
alter VGN dc = 1.0
alter VGP dc = -1.0
op
let vtn = @n.xn.nsg13_hv_nmos[vth]
let vtp = @n.xp.nsg13_hv_pmos[vth]
echo "@@ vt vtn=$&vtn vtp=$&vtp"
* (vectors live in their analysis' plot: echo each stage's figures before the next op)
let vgn = vtn + 0.5
let vgp = -(vtp + 0.5)
* K' from the linear region at an overdrive of 0.5 V: Id = K' (W/L) Vov Vds
alter VGN dc = vgn
alter VGP dc = vgp
op
let kn = -i(VDN)*{{ ln }}/({{ w }}*0.5*{{ vlin }})
let kp = i(VDP)*{{ lp }}/({{ w }}*0.5*{{ vlin }})
echo "@@ k kn=$&kn kp=$&kp"
* off current per um at Vgs = 0 and |Vds| = {{ voff }} V
alter VGN dc = 0
alter VGP dc = 0
alter VDN dc = {{ voff }}
alter VDP dc = {{ -voff }}
op
let ioffn = -i(VDN)/{{ w }}
let ioffp = i(VDP)/{{ w }}
echo "@@ ioff ioffn=$&ioffn ioffp=$&ioffp"
quit
.endc
.end
