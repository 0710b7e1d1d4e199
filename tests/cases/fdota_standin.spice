* Stand-in for fdota in tests of the trim and dac benches. In unity-gain feedback its differential output is
* vos + delta/2 * (2 * (units steered to xp) - all units), with bit weights msb 8 4 2 1, plus bump at every code
* from at up.
* stuck is a code at which the .op cannot converge (-1 for none). cmoffset moves the output common mode.
* cmc - vbn_ref is cmerr + cmslope * code.
.subckt fdota inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd vss vos=0 delta=0.3m msb=16 stuck=-1 cmoffset=0
+ cmerr=-0.5m cmslope=0 bump=0 at=32
bcode code vss v = (16*v(t4)+8*v(t3)+4*v(t2)+2*v(t1)+v(t0))/v(vdd)
bx x vss v = vos + delta/2*(2*({msb}*v(t4)+8*v(t3)+4*v(t2)+2*v(t1)+v(t0))/v(vdd) - ({msb}+15))
+ + (v(code) > {at}-0.5 ? bump : 0)
bd d vss v = 1e5*(v(inp)-v(inn)+v(x))

* OUTPUTS
* cmc pulls the common mode down only while it is below 1 V, so a positive cmoffset is out of the servo's reach
* and stays in full as the common-mode error.
bcm cm vss v = v(vcm) + cmoffset + 0.01*max(1-v(cmc), 0)
boutp outp vss v = v(cm) + v(d)/2
boutn outn vss v = v(cm) - v(d)/2
rcmc cmc vss 1g
* ibias takes the bench's 10 uA at 0.8 V, as the block's diode does; ngspice crashes on a .nodeset at a node that
* only a current source reaches
rbias ibias vss 80k
bref vbn_ref vss v = v(cmc) - cmerr - cmslope*v(code)

* NO SOLUTION AT CODE STUCK
* the source divides by zero there, so every homotopy of the .op fails
ba a vss v = (abs(v(code)-{stuck}) < 0.5 ? 1/0 : 0)
ra a vss 1k
.ends
