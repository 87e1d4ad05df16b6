import numpy as np
def phys(bits, rp, rn):
    M=len(bits)
    i=np.arange(M)
    wp=(1-1/rp)*rp**(-(M-1-i)); wn=(1-1/rn)*rn**(-(M-1-i))
    return np.dot(bits, wp+wn)
def translate(c, w):
    bits=np.zeros(len(w)); res=c
    for i in range(len(w)-1,-1,-1):
        if res>=w[i]: bits[i]=1; res-=w[i]
    return bits
def calibrate(rp, rn, M=22):
    r=2.0
    for k in range(1,13):
        w=4096*r**(np.arange(M)-M)
        B=int(np.ceil(4096/r)); A=B-1
        va=phys(translate(A,w),rp,rn); vb=phys(translate(B,w),rp,rn)
        r = r - 2.0**-k*np.sign(va-vb)
    return r
def inl(rp, rn):
    r=calibrate(rp,rn)
    for M in range(8,26):
        G=4096*(r-1)/(r**M-1)
        if G<0.5: break
    w=G*r**np.arange(M)
    v=np.array([phys(translate(c*4,w),rp,rn) for c in range(1024)])
    line=v[0]+(v[-1]-v[0])*np.arange(1024)/1023
    return np.max(np.abs(v-line))/((v[-1]-v[0])/1023), r
for r0 in [1.47,1.65,1.97]:
    base,_=inl(r0,r0)
    for d in [0.0,0.002,0.005,0.01,0.02,0.04]:
        x,r=inl(r0+d/2,r0-d/2)
        print(f"r0={r0} d={d:.3f} inl={x:.3f} (base {base:.3f}) excess={x-base:+.3f} rcal={r:.4f}")
