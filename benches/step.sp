fdota clocked step: a switched-capacitor integrator on the real CMFB clocks, with no servo
* The bench's switches and capacitors are ideal. vcm_shift moves the block's vcm away from the bench's and is
* 0 V except in make crosscheck-step.
.param code=16 cmc0=0 vcm_shift=0 iramp=100n
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmb vcmb vcm {vcm_shift}
iib vdd ibias 10u
vphi1 phi1 0 pulse(0 {vdd} 10n 5n 5n 470n 1u)
vphi2 phi2 0 pulse(0 {vdd} 510n 5n 5n 470n 1u)
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}
xdut inp inn outp outn vcmb ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* INTEGRATOR
* inp raises outp, so Cint closes each side from an output to the other input.
cintp inn outp 1p
cintn inp outn 1p
csp ap bp 1p
csn an bn 1p
* charge-transfer steps of +2 V and -2 V in periods 22 and 24
vd vd 0 pwl(0 0 22u 0 22.001u 2 23u 2 23.001u 0 24u 0 24.001u -2 25u -2 25.001u 0)
evinp vinp vcm vd 0 0.5
evinn vinn vcm vd 0 -0.5
s1p ap vinp phi1 0 sw
s2p bp vcm phi1 0 sw
s3p ap vcm phi2 0 sw
s4p bp inn phi2 0 sw
s1n an vinn phi1 0 sw
s2n bn vcm phi1 0 sw
s3n an vcm phi2 0 sw
s4n bn inp phi2 0 sw
* No hysteresis: with vh = 0.2 V the ramp at ff stopped at 61.5 us on "timestep too small".
.model sw sw vt={vdd/2} ron=100 roff=1e13
* ramp of 0.2 V a period, down from 26 us and up from 41 us
irp inn 0 pwl(0 0 26u 0 26.001u {-iramp} 41u {-iramp} 41.001u {iramp} 73u {iramp})
irn 0 inp pwl(0 0 26u 0 26.001u {-iramp} 41u {-iramp} 41.001u {iramp} 73u {iramp})

* START
* cmc starts at cmc0 x vdd and the summing nodes at vcm. The shunt of 1 Tohm at every node lets that operating
* point converge with the sinks off or fully on; it discharges no capacitor of the bench or of the CMFB by more
* than 3 ppm in a period. As a line of the netlist it outlasts each reset.
.ic v(xdut.cmc)={cmc0*vdd} v(inp)={vdd/2} v(inn)={vdd/2}
.option rshunt = 1e12

.control
set num_threads = 1

* OUTPUT COMMON MODE
* At the end of phi1 and of phi2 of the 21st period, from cmc at 0 V and at vdd, at codes 0 and 31
foreach start 0 1
  foreach code 0 31
    alterparam cmc0 = $start
    alterparam code = $code
    reset
    tran 1n 21u 0 5n
    let cm = 1000*((v(outp)+v(outn))/2-v(vcm))
    meas tran cm_phi1 find cm at = 20.48u
    meas tran cm_phi2 find cm at = 20.98u
    let cm_error_mv = abs(cm_phi1)
    print cm_error_mv
    let cm_error_mv = abs(cm_phi2)
    print cm_error_mv
    destroy all
  end
end

* SLEW AND SWING
alterparam cmc0 = 0
alterparam code = 16
reset
tran 1u 73u 0 5n
let vdiff = v(outp)-v(outn)
meas tran rise_from find vdiff at = 22.5u
meas tran rise_to find vdiff at = 22.98u
meas tran fall_from find vdiff at = 24.5u
meas tran fall_to find vdiff at = 24.98u
* each edge normalised to run from 0 to 1, so both are found rising
let rise_n = (vdiff-rise_from)/(rise_to-rise_from)
let fall_n = (vdiff-fall_from)/(fall_to-fall_from)
meas tran rise_20 when rise_n = 0.2 rise = 1 from = 22.5u to = 22.98u
meas tran rise_80 when rise_n = 0.8 rise = 1 from = 22.5u to = 22.98u
meas tran fall_20 when fall_n = 0.2 rise = 1 from = 24.5u to = 24.98u
meas tran fall_80 when fall_n = 0.8 rise = 1 from = 24.5u to = 24.98u
let step_v = rise_to-rise_from
let slew_v_us = 0.6*abs(step_v)/(rise_80-rise_20)/1e6
print step_v slew_v_us
let step_v = fall_to-fall_from
let slew_v_us = 0.6*abs(step_v)/(fall_80-fall_20)/1e6
print step_v slew_v_us
* The tran step of 1 us puts one sample at the end of each period; benches/step.py reads the up ramp.
linearize vdiff
let up = (time ge 40.5u) and (time le 73.5u)
wrdata ramp.txt vdiff up
.endc
.end
