import sys, numpy as np
f=sys.argv[1]
d=np.loadtxt(f); t=d[:,0]; cols=d[:,1::2]
names="vout x dn1 ep1 gn1 gp1 n1n n1p vbn vbp".split()
W={n:cols[:,i] for i,n in enumerate(names)}
# last 3 cycles
T=1/13.56e6; m=t>t[-1]-2*T
tt=t[m]; g=lambda n:W[n][m]
vo=g('vout').mean()
print(f"{f}: vout {vo:.3f} vbn {g('vbn').mean():.3f} vbp(VOUT-) {vo-g('vbp').mean():.3f}")
# NMOS side: X crosses 0 rising -> events
x=g('x'); gn=g('gn1'); dn=g('dn1'); n1=g('n1n')
def cross(v,lvl,rise):
    s=np.where((v[:-1]<lvl)&(v[1:]>=lvl))[0] if rise else np.where((v[:-1]>lvl)&(v[1:]<=lvl))[0]
    return tt[s]
for t0 in cross(x,0.0,True):
    nxt=lambda v,l,r: next((c for c in cross(v,l,r) if c>t0-5e-9),None)
    tg=nxt(gn,vo/2,False); td=nxt(dn,0.45,True)
    # reverse: X positive while gn high: time X>0 until gn<vo/2
    print(f" N: X>0 at {t0*1e9:.2f}ns  DN1>0.45 {((td-t0)*1e9 if td else float('nan')):+.2f}  GN1<Vo/2 {((tg-t0)*1e9 if tg else float('nan')):+.2f} ns; X max before gn off {x[(tt>t0)&(tt<(tg or t0))].max() if tg else 0:.3f}")
xs=g('x'); gp=g('gp1'); ep=g('ep1')
for t0 in cross(xs,vo,False):
    nxt=lambda v,l,r: next((c for c in cross(v,l,r) if c>t0-5e-9),None)
    tg=nxt(gp,vo/2,True); te=nxt(ep,vo-0.5,False)
    print(f" P: X<Vout at {t0*1e9:.2f}ns  EP1<Vo-0.5 {((te-t0)*1e9 if te else float('nan')):+.2f}  GP1>Vo/2 {((tg-t0)*1e9 if tg else float('nan')):+.2f} ns")
print(" DN1 min/max %.3f %.3f  EP1 min/max %.3f %.3f"%(dn.min(),dn.max(),ep.min(),ep.max()))
