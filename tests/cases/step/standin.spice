* Stand-in for fdota in tests of the step bench: a transconductor whose output current saturates at imax, with the
* output common mode pulled to vcm + cmerr. With the bench's Cs and Cint in series on each output beside cload,
* a differential step slews at 2 imax / (cload + Cint Cs / (Cint + Cs)). The output conductance grows beyond
* vclamp from vcm, so the integrator's rise per period falls off there.
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd vss cmerr=0 imax=40u gm=10m vclamp=1.2
bip vss outp i = {imax}*tanh({gm}*(v(inp)-v(inn))/{imax})
bin vss outn i = -{imax}*tanh({gm}*(v(inp)-v(inn))/{imax})
bcmp vss outp i = 1m*(v(vcm)+{cmerr}-(v(outp)+v(outn))/2)
bcmn vss outn i = 1m*(v(vcm)+{cmerr}-(v(outp)+v(outn))/2)
rop outp vcm 10meg
ron outn vcm 10meg
bclp vss outp i = -1m*(max(v(outp)-v(vcm)-{vclamp}, 0)**2 - max(v(vcm)-v(outp)-{vclamp}, 0)**2)
bcln vss outn i = -1m*(max(v(outn)-v(vcm)-{vclamp}, 0)**2 - max(v(vcm)-v(outn)-{vclamp}, 0)**2)
* cmc only has to exist for the bench's .ic
rcmc cmc vss 1g
ccmc cmc vss 1p
rbias ibias vss 80k
.ends
