fdota small closed-loop step in unity-gain feedback with phi1 held, then phi2 held
* The loop bench's configuration, with a 10 mV differential step in the feedback paths in place of the
* probes. No row uses it; make crosscheck compares its overshoot with the loop bench's phase margin.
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
xdut inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
cloadp outp 0 {cload}
cloadn outn 0 {cload}
eservo servo 0 vol='{vdd}*(0.5+0.5*tanh(3000*((v(outp)+v(outn))/2-v(vcm))))'
lservo servo xdut.cmc 1G
vstepp inn outp pulse(0 5m 100n 100p 100p 1 2)
vstepn inp outn pulse(0 -5m 100n 100p 100p 1 2)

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

  tran 0.5n 400n 0 0.5n
  * v(inn) = v(outp) + 5 mV, so the differential output falls by about 10 mV
  let out_mv = 1000*(v(outp)-v(outn))
  meas tran before find out_mv at = 99n
  meas tran after avg out_mv from = 300n to = 400n
  meas tran lowest min out_mv from = 100n to = 400n
  let overshoot_pct = 100*(after-lowest)/(before-after)
  let step_mv = before-after
  print step_mv overshoot_pct
end
.endc
.end
