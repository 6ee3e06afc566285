* lna_bias operating point over the trim codes, loaded by the replica of the core

.param code=8 step=0

* supplies and reference
VDD vdd 0 {vdd}
VIR vir 0 {vdd}
IREF vir iref 100u

* trim bits from the code, 1 kohm source impedance
VB0 b0s 0 {vdd*(floor(code)-2*floor(code/2))}
VB1 b1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VB2 b2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VB3 b3s b3p {vdd*(floor(code/8)-2*floor(code/16))}
VSTEP b3p 0 pulse(0 {step*vdd} 1u 1n 1n 2u 4u)
RB0 b0s b0 1k
RB1 b1s b1 1k
RB2 b2s b2 1k
RB3 b3s b3 1k

X1 iref b0 b1 b2 b3 repc vcas vdd 0 lna_bias
XRB vg repc 0 sky130_fd_pr__res_high_po W=0.69 L=129

* replica load as in the core, M1 gate and VCAS decoupling
VREP repc rep 0
XM2R rep vcas rmid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
XM1R rmid rep 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
CG vg 0 300f
CVCAS vcas 0 2p

.control
set num_threads=1

* codes 0 and 15 first, so that the other codes can be held to their line
foreach c 0 15 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam code=$c
  reset
  op
  let value = i(vrep)*1e6
  set irep$c = "$&value"

  if $c = 8
    let vrep = v(rep)
    let vvcas = v(vcas)
    let vvg = v(vg)
    let isup = -i(vdd)*1e3
    let itot = (-i(vdd)-i(vir))*1e3
    set vrep8 = "$&vrep"
    set vcas8 = "$&vvcas"
    set vg8 = "$&vvg"
    set isup8 = "$&isup"
    set itot8 = "$&itot"
  end

  if $c = 0
    set previous = "$&value"
  end
  if $c = 15
    set top = "$&value"
  end
  if $c > 0 & $c < 15
    let lsb = ($top - $irep0)/15
    let error = abs(value - $irep0 - $c*lsb)/lsb
    let step = abs(value - $previous - lsb)/lsb
    if $c = 1
      set inl = 0
      set dnl = 0
    end
    if error > $inl
      set inl = "$&error"
    end
    if step > $dnl
      set dnl = "$&step"
    end
    set previous = "$&value"
  end
end

* last step, 14 to 15
let lsb = ($irep15 - $irep0)/15
let step = abs($irep15 - $irep14 - lsb)/lsb
if step > $dnl
  set dnl = "$&step"
end

echo "irep0_ua = $irep0"
echo "irep8_ua = $irep8"
echo "irep15_ua = $irep15"
let ratio = $irep15/$irep0
echo "ratio_15_0 = $&ratio"
echo "step_error_lsb = $inl"
echo "dnl_lsb = $dnl"
echo "vrep_v = $vrep8"
echo "vcas_v = $vcas8"
echo "vg_v = $vg8"
echo "isup_ma = $isup8"
echo "isup_with_iref_ma = $itot8"

* bit 3 switched on at 1 us and off at 3 us from code 0: overshoot of the REP current,
* a share of the step
alterparam code=0
alterparam step=1
reset
save i(vrep)
tran 1n 5u
let irep = i(vrep)*1e6
meas tran step_high_ua avg irep from=2.8u to=3u
meas tran step_low_ua avg irep from=4.8u to=5u
meas tran step_peak_ua max irep from=1u to=3u
meas tran step_dip_ua min irep from=3u to=5u
let span = step_high_ua - step_low_ua
let overshoot = (step_peak_ua - step_high_ua)/span*100
let undershoot = (step_low_ua - step_dip_ua)/span*100
if undershoot > overshoot
  let overshoot = undershoot
end
echo "step_overshoot_pct = $&overshoot"
.endc

.end
