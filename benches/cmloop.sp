fdota common-mode loop gain, broken at the gates on cmc, with phi1 held, then phi2 held
* benches/cmloop.py writes cells_broken.spice, where fdota has two more ports: cmc, the capacitor side of
* the break, and cmc_gate, every gate that was on cmc. The servo holds the capacitor side at DC through 1 GH.
.include header.spice
.include cells_broken.spice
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
xdut outn outp outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 cmc cmc_gate fdota
cloadp outp 0 {cload}
cloadn outn 0 {cload}
eservo servo 0 vol='{vdd}*(0.5+0.5*tanh(3000*((v(outp)+v(outn))/2-v(vcm))))'
lservo servo cmc 1G

* PROBE
* The voltage source's + side faces the gates and the current enters the capacitor side.
vprobe cmc_gate cmc dc 0 ac 0
iprobe 0 cmc dc 0 ac 0

* Without a start near the sinks' gate voltage the .op at ff with phi2 held does not converge.
.nodeset v(cmc)=1 v(cmc_gate)=1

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
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 1 1g
  let injected = v(cmc)
  set voltage = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 1 1g
  let returned = i(vprobe)

  * Middlebrook's double injection
  let tv = -{$voltage}.injected/({$voltage}.injected+1)
  let ti = -(1+returned)/returned
  let loop_gain = (tv*ti-1)/(tv+ti+2)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)
  * The last downward crossing is the loop's unity crossing. Below 1 kHz the servo's path and the capacitors' cancel
  * in a notch, which at ss, 85 C with bcs passives dips under 0 dB near 300 Hz; the first crossing was there.
  meas ac crossing when gain_db = 0 fall=last
  meas ac crossing_phase find phase_deg when gain_db = 0 fall=last
  let ugf_mhz = crossing/1e6
  * Below 1 kHz the servo's path through 1 GH turns the phase by a full circle, so the crossing phase is wrapped.
  let pm_deg = 180+crossing_phase-360*floor((crossing_phase+180)/360)
  print ugf_mhz pm_deg
  alter iprobe acmag = 0
end
quit 0
.endc
.end
