core_op: lna_core alone at its operating point, input impedance at 2.6 GHz

.param vcas=1.2

* supplies and bias
Vsup vdd 0 {vdd}
Irep vdd rep dc 100u
Vcas vcas 0 {vcas}
Rb rep gbias 60k
Vrb gbias g 0

* replica feed through a 0 V source, since extraction renumbers the devices
Vrepin rep repin 0

* drain held at VDD, so D is an AC ground
Vdrain vdd d 0

* degeneration plus ground lead
.include $ROOT/spice/coils.spice
XLs s lead 0 coil_onchip l=1.5n q=6
Llead lead 0 0.1n

* test current into the gate
Iin 0 g dc 0 ac 1

X1 g s d vcas repin 0 lna_core

.control
set num_threads=1
op

let core_ma = i(vdrain) * 1e3
let rep_ua = i(vrepin) * 1e6
let ratio = core_ma * 1e3 / rep_ua
let vrep = v(rep)
let vcasc = v(x1.casc)
echo "core_ma = $&core_ma"
echo "rep_ua = $&rep_ua"
echo "ratio = $&ratio"
echo "vcas = $&v(vcas)"
echo "vrep = $&vrep"
echo "vcasc = $&vcasc"

* Rb current is removed so that zin is the cell's own
ac lin 1 2.6e9 2.6e9
let omega = 2 * pi * 2.6e9
let zin = v(g) / (1 + i(vrb))
let rin_ohm = real(zin)
let xin = imag(zin) - omega * 1.6e-9
let cin_ff = -1e15 / (omega * xin)
echo "rin_ohm = $&rin_ohm"
echo "cin_ff = $&cin_ff"
.endc

.end
