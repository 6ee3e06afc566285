numtune func: whole amplifier at the reset codes, 2.6 GHz tone of -30 dBm
.include $ROOT/benches/environment.spice

* -30 dBm available from 50 ohm is 20 mV open-circuit amplitude. The tone rises over 4 ns
* after 2 ns of idle, so the idle current is taken from the transient itself.
.param tone_amp=0.02 tone_f=2.6e9
Btone tone 0 v = {tone_amp} * sin(2 * pi * {tone_f} * time) * min(max(time - 2n, 0) / 4n, 1)
Rsource tone src 50
Rport rfout vss 50

.control
set num_threads=1
save v(rfout) i(vsupply) v(xlna.xamp.g) v(xlna.xamp.rep) v(xlna.xamp.vcas)
tran 5p 30n 0 5p

meas tran idle_supply avg i(vsupply) from=0.5n to=2n
meas tran out_pp pp v(rfout) from=20n to=30n
let idle_ma = -idle_supply * 1e3
* transducer gain: output amplitude against half the open-circuit source amplitude
let gain_db = 20 * log10((out_pp / 2) / (0.02 / 2))
echo "idle_ma = $&idle_ma"
echo "gain_db = $&gain_db"

* Headroom at the operating point: |Vds| less |Vdsat| of the core devices and of every
* mirror device that carries current at the reset codes (bits 0 to 2 are off at code 8)
op
let margin_m1 = abs(@m.xlna.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2 = abs(@m.xlna.xamp.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m1r = abs(@m.xlna.xamp.xcore.xm1r.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xcore.xm1r.msky130_fd_pr__nfet_01v8[vdsat])
let margin_m2r = abs(@m.xlna.xamp.xcore.xm2r.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xcore.xm2r.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mni = abs(@m.xlna.xamp.xbias.xmni.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xbias.xmni.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnci = abs(@m.xlna.xamp.xbias.xmnci.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xbias.xmnci.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnbase = abs(@m.xlna.xamp.xbias.xmnbase.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xbias.xmnbase.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mncbase = abs(@m.xlna.xamp.xbias.xmncbase.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xbias.xmncbase.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnb3 = abs(@m.xlna.xamp.xbias.xmnb3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xbias.xmnb3.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mncb3 = abs(@m.xlna.xamp.xbias.xmncb3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlna.xamp.xbias.xmncb3.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mpi = abs(@m.xlna.xamp.xbias.xmpi.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna.xamp.xbias.xmpi.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mpci = abs(@m.xlna.xamp.xbias.xmpci.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna.xamp.xbias.xmpci.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mpo = abs(@m.xlna.xamp.xbias.xmpo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna.xamp.xbias.xmpo.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mpco = abs(@m.xlna.xamp.xbias.xmpco.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna.xamp.xbias.xmpco.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_mpv = abs(@m.xlna.xamp.xbias.xmpv.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlna.xamp.xbias.xmpv.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_core_mv = min(margin_m1, margin_m2) * 1e3
let headroom_mirror_mv = min(min(min(min(min(min(min(min(min(min(min(margin_mni, margin_mnci), margin_mnbase), margin_mncbase), margin_mnb3), margin_mncb3), margin_mpi), margin_mpci), margin_mpo), margin_mpco), margin_mpv), min(margin_m1r, margin_m2r)) * 1e3
echo "headroom_core_mv = $&headroom_core_mv"
echo "headroom_mirror_mv = $&headroom_mirror_mv"
.endc
.end
