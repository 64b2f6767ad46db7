import sys, numpy as np
d=np.loadtxt(sys.argv[1]); t=d[:,0]; c=d[:,1::2]
names="vout x dn1 ep1 gn1 gp1 n1n n1p vbn vbp".split(); W={n:c[:,i] for i,n in enumerate(names)}
T=1/13.56e6; te=float(sys.argv[2])*1e-6 if len(sys.argv)>2 else t[-1]; m=(t>te-T)&(t<=te); tt=t[m]; vo=W['vout'][m].mean()
def cr(n,l,rise,after):
    v=W[n][m]; idx=np.where(((v[:-1]<l)&(v[1:]>=l)) if rise else ((v[:-1]>l)&(v[1:]<=l)))[0]
    ts=[tt[i]+(l-v[i])/(v[i+1]-v[i])*(tt[i+1]-tt[i]) for i in idx]
    return next((x for x in ts if x>after),None)
t0=cr('x',0,False,tt[0]);
if t0:
  print("NMOS on: X<0 @0; X<-0.1 %+.2f  DN1<Vo-0.3 %+.2f DN1<0.9 %+.2f DN1<0.45 %+.2f  N1>Vo/2 %+.2f GN1>Vo/2 %+.2f"%tuple((cr(n,l,r,t0-3e-9) or np.nan)*1e9-t0*1e9 for n,l,r in [('x',-0.1,False),('dn1',vo-0.3,False),('dn1',0.9,False),('dn1',0.45,False),('n1n',vo/2,True),('gn1',vo/2,True)]))
t1=cr('x',0,True,t0 or tt[0])
if t1:
  print("NMOS off: X>0 @0; DN1>0.45 %+.2f DN1>0.9 %+.2f  N1<Vo/2 %+.2f GN1<Vo/2 %+.2f"%tuple((cr(n,l,r,t1-5e-9) or np.nan)*1e9-t1*1e9 for n,l,r in [('dn1',0.45,True),('dn1',0.9,True),('n1n',vo/2,False),('gn1',vo/2,False)]))
t2=cr('x',vo,True,tt[0])
if t2:
  print("PMOS on: X>Vo @0; EP1>0.3 %+.2f EP1>Vo-0.9 %+.2f  N1p<Vo/2 %+.2f GP1<Vo/2 %+.2f"%tuple((cr(n,l,r,t2-3e-9) or np.nan)*1e9-t2*1e9 for n,l,r in [('ep1',0.3,True),('ep1',vo-0.9,True),('n1p',vo/2,False),('gp1',vo/2,False)]))
t3=cr('x',vo,False,t2 or tt[0])
if t3:
  print("PMOS off: X<Vo @0; EP1<Vo-0.45 %+.2f EP1<Vo-0.9 %+.2f  N1p>Vo/2 %+.2f GP1>Vo/2 %+.2f"%tuple((cr(n,l,r,t3-5e-9) or np.nan)*1e9-t3*1e9 for n,l,r in [('ep1',vo-0.45,False),('ep1',vo-0.9,False),('n1p',vo/2,True),('gp1',vo/2,True)]))
