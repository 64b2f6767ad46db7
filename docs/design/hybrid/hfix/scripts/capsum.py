import sys, collections, re
f = sys.argv[1]
tot = collections.defaultdict(float); pair = collections.defaultdict(float)
def val(s):
    m = re.match(r'([0-9.eE+-]+)([a-zA-Z]*)', s); v=float(m.group(1)); u=m.group(2).lower()
    return v*{'':1,'f':1e-15,'p':1e-12,'n':1e-9,'u':1e-6,'a':1e-18}.get(u[:1],1)
for line in open(f):
    t=line.split()
    if t and t[0][0] in 'Cc' and len(t)>=4:
        a,b,v=t[1],t[2],val(t[3])
        tot[a]+=v; tot[b]+=v; pair[tuple(sorted((a,b)))]+=v
nets = sys.argv[2:] or sorted(tot, key=lambda n:-tot[n])[:40]
for n in nets:
    print(f"{n:20s} {tot[n]*1e15:8.2f} fF", "  top:", ", ".join(f"{(set(k)-{n} or {n}).pop()}={v*1e15:.2f}" for k,v in sorted(((k,v) for k,v in pair.items() if n in k), key=lambda kv:-kv[1])[:6]))
