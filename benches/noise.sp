fdota input-referred noise in unity-gain feedback with phi1 held, then phi2 held
* vin sits in the inn feedback path, so the gain from it to v(outp,outn) is close to one and
* inoise_spectrum is the amplifier's differential input noise.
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
xdut outn inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
vin inn outp dc 0 ac 1
cloadp outp 0 {cload}
cloadn outn 0 {cload}
* The trim bench's servo: a tenth of the op bench's gain, centred at 0.8 V, near cmc at every corner. With the full
* gain the .op found no solution at ff with phi2 held once the CMFB switches were made 0.3u/0.45u.
eservo servo 0 vol='{vdd}*(0.5+0.5*tanh(300*((v(outp)+v(outn))/2-v(vcm))+atanh(1.6/{vdd}-1)))'
lservo servo xdut.cmc 1G
* A shunt of 1 Tohm at every node lets the .op converge at ff with phi2 held, where gmin and source stepping
* failed once the vbn_ref replica grew to four units. It moves the noise by less than 0.01 nV/rtHz.
.option rshunt = 1e12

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

  * ngspice's meas does not read noise spectra, so the analysis runs at 10 kHz alone. A one-point
  * analysis leaves the spectra as the current plot and writes no integrated noise.
  noise v(outp,outn) vin lin 1 10k 10k
  let vn_10k_nv = 1e9*inoise_spectrum
  print vn_10k_nv
end
.endc
.end
