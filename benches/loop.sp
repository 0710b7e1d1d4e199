fdota differential loop gain in unity-gain feedback with phi1 held, then phi2 held
* A Tian probe sits in each feedback path and both are driven in antiphase, so the loop gain is
* the differential one. The servo holds cmc at DC through 1 GH and is open at every frequency swept.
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
* A shunt of 1 Tohm at every node lets the .op converge at ff with phi2 held, where gmin and source stepping
* failed once the vbn_ref replica grew to four units. It moves dc_gain by 0.0004 dB at ss.
.option rshunt = 1e12

* PROBES
* The voltage source's + side faces the amplifier input and the current enters the output side.
vprobep inn outp dc 0 ac 0
vproben inp outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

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

  * voltage injection
  alter vprobep acmag = 1
  alter vproben acmag = -1
  alter iprobep acmag = 0
  alter iproben acmag = 0
  ac dec 20 1 1g
  let injected = (v(outp)-v(outn))/2
  set voltage = $curplot

  * current injection
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter iprobep acmag = 1
  alter iproben acmag = -1
  ac dec 20 1 1g
  let returned = (i(vprobep)-i(vproben))/2

  * Middlebrook's double injection
  let tv = -{$voltage}.injected/({$voltage}.injected+1)
  let ti = -(1+returned)/returned
  let loop_gain = (tv*ti-1)/(tv+ti+2)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  meas ac dc_gain_db find gain_db at = 10
  meas ac crossing when gain_db = 0
  meas ac crossing_phase find phase_deg when gain_db = 0
  let ugf_mhz = crossing/1e6
  let pm_deg = 180+crossing_phase
  print ugf_mhz pm_deg
  alter iprobep acmag = 0
  alter iproben acmag = 0
end
.endc
.end
