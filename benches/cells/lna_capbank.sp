lna_capbank admittance at 2.6 GHz over the sixteen codes
.param code=0

* supply and code inputs
Vdd vdd 0 {vdd}
Vcode0 code0 0 {vdd*(code-2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3 0 {vdd*floor(code/8)}
Rcode0 code0 c0 1k
Rcode1 code1 c1 1k
Rcode2 code2 c2 1k
Rcode3 code3 c3 1k

* gate bias and test signal
Vtop top 0 dc 0.8 ac 1

X1 top c0 c1 c2 c3 vdd 0 lna_capbank

.control
set num_threads=1
let omega = 2*pi*2.6e9
let k = 0
let steps_ok = 1
let step_max = 0
let step_min = 1e3
while k < 16
  alterparam code = $&k
  reset

  * drop the last sweep, so that a failed one cannot hand on its figures
  destroy all
  ac lin 1 2.6e9 2.6e9
  let admittance = -i(vtop)
  let cap_ff = imag(admittance)/const.omega*1e15
  let quality = imag(admittance)/real(admittance)
  set code_now = "$&const.k"
  echo c{$code_now}_ff = $&cap_ff
  if const.k = 0
    set cap_floor = "$&cap_ff"
  else
    let step = cap_ff - $cap_prev
    if step > const.step_max
      let const.step_max = step
    end
    if step < const.step_min
      let const.step_min = step
    end
    if step <= 0
      let const.steps_ok = 0
    end
  end
  if const.k = 0 | const.k = 8 | const.k = 15
    echo q{$code_now} = $&quality
  end
  set cap_prev = "$&cap_ff"
  let const.k = const.k + 1
end
let step_mean = ($cap_prev - $cap_floor)/15
echo "floor_ff = $cap_floor"
echo "step_mean_ff = $&step_mean"
echo "step_max_ff = $&const.step_max"
echo "step_min_ff = $&const.step_min"
echo "steps_positive = $&const.steps_ok"
.endc
.end
