fdota trim calibration: successive-approximation search over the trim code in unity-gain feedback
* In unity-gain feedback v(outp)-v(outn) is the input-referred offset. Raising the code steers units from xn to
* xp and raises it, so a trial over-corrects when it leaves the output above zero. vos_in, an offset source in
* series with inp, is 0 V except in make crosscheck.
.param vos_in=0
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
vfn inp outn {vos_in}
cloadp outp 0 {cload}
cloadn outn 0 {cload}
* The servo has a tenth of the op bench's gain, and its output is centred at 0.8 V, near cmc at every corner. At the
* full gain 8 of the 3000 samples of make trim-mc SEEDS=1000 found no .op at some code, and a .nodeset at the
* outputs or at ibias only moved the failures to other seeds.
eservo servo 0 vol='{vdd}*(0.5+0.5*tanh(300*v(k)*((v(outp)+v(outn))/2-v(vcm))+atanh(1.6/{vdd}-1)))'
lservo servo xdut.cmc 1G
* k scales the servo's gain. Each code's .op is the last point of a DC sweep of k from 0, where the servo is open and
* holds cmc at 0.8 V, to 1. Without it two samples of seed 8086 found no .op at ss, -40 C and 3.0 V, where gmin
* stepping, source stepping and ngspice's transient start all failed.
vk k 0 1
* vos_max as a node voltage for the control script
vlimit limit 0 {vos_max}

.control
set num_threads = 1
option reltol = 1e-6 vntol = 1e-10

* Each .op keeps the output in uV as vo and cmc - vbn_ref in mV as cm, then destroys its plot. An .op that
* fails thus leaves vo empty, and the run stops instead of reading the output of the .op before.

* BEFORE TRIM
* Codes 15 and 16 lie one unit pair either side of zero injection.
foreach code 15 16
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
    echo "error: the servo leaves the output common mode $&servo_miss_mv mV from vcm"
    quit 1
  end
  let vo = 1e6*(v(outp)[top]-v(outn)[top])
  let cm = 1000*(v(xdut.cmc)[top]-v(xdut.vbn_ref)[top])
  let limit = 1e6*v(limit)[top]
  set vo = "$&vo"
  set cm = "$&cm"
  set limit = "$&limit"
  strcmp empty "x$vo" x
  if $empty = 0
    echo "error: the .op at code $code gave no output"
    quit 1
  end
  set vo$code = "$vo"
  set cm$code = "$cm"
  destroy all
end
* The step from code 15 to 16 moves every unit: one trim step, or a step back if the MSB group is short.
let vos_before_mv = ($vo15+$vo16)/2000
let delta_mv = ($vo16 - $vo15)/1000
print vos_before_mv delta_mv

* SEARCH
* Code 16, run above, is the first trial. kept is the code so far and vkept its output; vnext is the output of
* the last cleared trial, which is code kept + 1 when the last bit was cleared.
set kept = 0
set ran = 0
set last = 0
if $vo16 <= 0
  set kept = 16
  set ran = 1
  set vkept = "$vo16"
  set cmkept = "$cm16"
  set last = 1
else
  set vnext = "$vo16"
  set cmnext = "$cm16"
end
foreach weight 8 4 2 1
  let trial = $kept+$weight
  let rest = trial
  foreach w 16 8 4 2 1
    let bit = floor(rest/$w)
    let rest = rest-bit*$w
    alter e$w gain = $&bit
  end
  dc vk 0 1 0.0625
  let top = length(v(k))-1
  if v(k)[top] < 1
    echo "error: the sweep of the servo's gain stopped short of k = 1"
    quit 1
  end
  let servo_miss_mv = 1000*abs((v(outp)[top]+v(outn)[top])/2-v(vcm)[top])
  if servo_miss_mv > 10
    echo "error: the servo leaves the output common mode $&servo_miss_mv mV from vcm"
    quit 1
  end
  let vo = 1e6*(v(outp)[top]-v(outn)[top])
  let cm = 1000*(v(xdut.cmc)[top]-v(xdut.vbn_ref)[top])
  set vo = "$&vo"
  set cm = "$&cm"
  set trial = "$&trial"
  strcmp empty "x$vo" x
  if $empty = 0
    echo "error: the .op at code $trial gave no output"
    quit 1
  end
  destroy all
  if $vo <= 0
    set kept = "$trial"
    set ran = 1
    set vkept = "$vo"
    set cmkept = "$cm"
    set last = 1
  else
    set vnext = "$vo"
    set cmnext = "$cm"
    set last = 0
  end
end

* FINAL
* Of codes kept and kept + 1, the one nearer zero wins. The last trial ran one of them; the other runs here.
let other = -1
if $last = 1
  if $kept < 31
    let other = $kept+1
  end
else
  if $ran = 0
    let other = 0
  end
end
if other >= 0
  let rest = other
  foreach w 16 8 4 2 1
    let bit = floor(rest/$w)
    let rest = rest-bit*$w
    alter e$w gain = $&bit
  end
  dc vk 0 1 0.0625
  let top = length(v(k))-1
  if v(k)[top] < 1
    echo "error: the sweep of the servo's gain stopped short of k = 1"
    quit 1
  end
  let servo_miss_mv = 1000*abs((v(outp)[top]+v(outn)[top])/2-v(vcm)[top])
  if servo_miss_mv > 10
    echo "error: the servo leaves the output common mode $&servo_miss_mv mV from vcm"
    quit 1
  end
  let vo = 1e6*(v(outp)[top]-v(outn)[top])
  let cm = 1000*(v(xdut.cmc)[top]-v(xdut.vbn_ref)[top])
  set vo = "$&vo"
  set cm = "$&cm"
  strcmp empty "x$vo" x
  if $empty = 0
    echo "error: the .op at code $&other gave no output"
    quit 1
  end
  destroy all
  if $last = 1
    set vnext = "$vo"
    set cmnext = "$cm"
  else
    set vkept = "$vo"
    set cmkept = "$cm"
  end
end
let code = $kept
let vos_after_mv = $vkept/1000
let cm_error_mv = $cmkept
if $kept < 31
  if abs($vnext) < abs($vkept)
    let code = $kept+1
    let vos_after_mv = $vnext/1000
    let cm_error_mv = $cmnext
  end
end
let trim_ok = abs(vos_after_mv) <= $limit/1000
print code vos_after_mv trim_ok cm_error_mv
.endc
.end
