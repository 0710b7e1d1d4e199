fdota trim DAC transfer: every code from 0 to 31 in unity-gain feedback, nominal devices
* In unity-gain feedback v(outp)-v(outn) is the input-referred offset, so each code's output step is the DAC's
* step referred to the input.
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iib vdd ibias 10u
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
* trim bits, named by weight; alter sets each gain to 0 or 1
e16 t4 0 vdd 0 0
e8 t3 0 vdd 0 0
e4 t2 0 vdd 0 0
e2 t1 0 vdd 0 0
e1 t0 0 vdd 0 0
xdut inp inn outp outn vcm ibias phi1 phi2 t4 t3 t2 t1 t0 vdd 0 fdota
vfp inn outp 0
vfn inp outn 0
cloadp outp 0 {cload}
cloadn outn 0 {cload}
* The trim bench's servo, with its gain k swept from 0 to 1 for each code's .op as there.
eservo servo 0 vol='{vdd}*(0.5+0.5*tanh(300*v(k)*((v(outp)+v(outn))/2-v(vcm))+atanh(1.6/{vdd}-1)))'
lservo servo xdut.cmc 1G
vk k 0 1

.control
set num_threads = 1
option reltol = 1e-6 vntol = 1e-10

* TRANSFER
* outputs holds the output of each code in uV, code c at index c + 1. Each .op's plot is destroyed, so an .op
* that fails leaves vo empty and stops the run instead of reading the output of the code before.
set outputs = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  foreach weight 16 8 4 2 1
    let bit = floor(rest/$weight)
    let rest = rest-bit*$weight
    alter e$weight gain = $&bit
  end
  dc vk 0 1 0.0625
  let top = length(v(k))-1
  if v(k)[top] < 1
    echo "error: the sweep of the servo's gain stopped short of k = 1"
    quit 1
  end
  let servo_miss_mv = 1000*abs((v(outp)[top]+v(outn)[top])/2-v(vcm)[top])
  if servo_miss_mv > 10
    echo "error: the servo leaves the output common mode $&servo_miss_mv mV from vcm at code $code"
    quit 1
  end
  let vo = 1e6*(v(outp)[top]-v(outn)[top])
  set vo = "$&vo"
  strcmp empty "x$vo" x
  if $empty = 0
    echo "error: the .op at code $code gave no output"
    quit 1
  end
  set outputs = ( $outputs $vo )
  destroy all
end

* STEPS
let step_mv = ($outputs[32]-$outputs[1])/31000
if step_mv = 0
  echo "error: the outputs at codes 0 and 31 are equal, so the DAC has no mean step"
  quit 1
end
print step_mv
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let above = $code+1
  let dnl_lsb = ($outputs[$&above]-$outputs[$code])/(1000*step_mv)-1
  print dnl_lsb
end
.endc
.end
