fdota common-mode step: equal current steps into both outputs with phi1 held, then phi2 held
* The cmloop bench's loop, closed and unbroken: the output common mode settles with the loop's time constant,
* 1/(2 pi UGF). No row uses it; make crosscheck compares it with cmloop.
.param phase=1
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib vdd ibias 10u
vphi1 phi1 0 {vdd*phase}
vphi2 phi2 0 {vdd*(1-phase)}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
xdut outn outp outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
cloadp outp 0 {cload}
cloadn outn 0 {cload}
eservo servo 0 vol='{vdd}*(0.5+0.5*tanh(3000*((v(outp)+v(outn))/2-v(vcm))))'
lservo servo xdut.cmc 1G
istepp 0 outp pulse(0 0.5u 100n 100p 100p 1 2)
istepn 0 outn pulse(0 0.5u 100n 100p 100p 1 2)

.control
set num_threads = 1
foreach phase 1 0
  alterparam phase = $phase
  reset
  op
  let cm_error_mv = 1000*abs((v(outp)+v(outn))/2-v(vcm))
  if cm_error_mv > 10
    echo "error: the servo leaves the output common mode $&cm_error_mv mV from vcm"
    quit 1
  end
  print cm_error_mv

  tran 0.5n 700n 0 0.5n
  let cm_mv = 1000*((v(outp)+v(outn))/2-v(vcm))
  meas tran before find cm_mv at = 99n
  meas tran after avg cm_mv from = 550n to = 700n
  meas tran highest max cm_mv from = 100n to = 700n
  let rise = after-before
  let level = before+0.632*rise
  meas tran t63 when cm_mv = level rise = 1
  let cm_tau_ns = 1e9*(t63-100n)
  let cm_ugf_mhz = 1e3/(2*pi*cm_tau_ns)
  let cm_overshoot_pct = 100*(highest-after)/rise
  print rise cm_tau_ns cm_ugf_mhz cm_overshoot_pct
end
.endc
.end
