numtune headroom: smallest Vds - Vdsat of every device that carries current, codes 0, 8 and 15
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/environment.spice
.include $ROOT/benches/ports.spice

* Schematic only: device probes do not survive extraction. A saturated device's margin is
* |Vds| - |Vdsat|. A trim switch passes what the mirror below it sets, so its margin is its
* overdrive |Vgs| - |Vth|.

.control
set num_threads=1
set nfet = ".msky130_fd_pr__nfet_01v8"
set pfet = ".msky130_fd_pr__pfet_01v8_lvt"
set pfet_lvt = ".msky130_fd_pr__pfet_01v8_lvt"
set core = ( xcore.xm1 xcore.xm2 xcore.xm1r xcore.xm2r )
set always = ( xbias.xmni xbias.xmnci xbias.xmnbase xbias.xmncbase xbias.xmnf xbias.xmncf xbias.xmnv )
set pmos = ( xbias.xmpi xbias.xmpci xbias.xmpo xbias.xmpco )
set lvt = ( xbias.xmpf xbias.xmpv xbias.xmpu )
set vds = "[vds]"
set vdsat = "[vdsat]"
set vgs = "[vgs]"
set vth = "[vth]"
let worst = 10
let worst_switch = 10
let worst_core = 10

foreach code 0 8 15
  alterparam bias_code = $code
  reset
  op

  * bit branches and switches that are on at this code
  set bits = ( )
  set switches = ( xbias.xmsi xbias.xmsbase xbias.xmsf )
  let remaining = $code
  foreach bit 3 2 1 0
    let weight = 2^$bit
    if remaining >= weight
      set bits = ( $bits xbias.xmnb$bit xbias.xmncb$bit )
      set switches = ( $switches xbias.xmsb$bit )
      let remaining = remaining - weight
    end
  end

  foreach device $core
    set path = "@m.xlna.xmacro.$device$nfet"
    let margin = $path$vds - $path$vdsat
    if margin < worst_core
      let worst_core = margin
    end
    if margin < worst
      let worst = margin
      set worst_at = "$device at code $code"
    end
  end
  foreach device $always $bits
    set path = "@m.xlna.xmacro.$device$nfet"
    let margin = $path$vds - $path$vdsat
    if margin < worst
      let worst = margin
      set worst_at = "$device at code $code"
    end
  end
  foreach device $pmos
    set path = "@m.xlna.xmacro.$device$pfet"
    let margin = abs($path$vds) - abs($path$vdsat)
    if margin < worst
      let worst = margin
      set worst_at = "$device at code $code"
    end
  end
  foreach device $lvt
    set path = "@m.xlna.xmacro.$device$pfet_lvt"
    let margin = abs($path$vds) - abs($path$vdsat)
    if margin < worst
      let worst = margin
      set worst_at = "$device at code $code"
    end
  end
  foreach device $switches
    set path = "@m.xlna.xmacro.$device$nfet"
    let margin = $path$vgs - $path$vth
    if margin < worst_switch
      let worst_switch = margin
      set switch_at = "$device at code $code"
    end
  end
end

let headroom_mv = worst * 1e3
let headroom_core_mv = worst_core * 1e3
let switch_mv = worst_switch * 1e3
let lead_nh = v(lead_probe)
echo "lead_nh = $&lead_nh"
let pad_ff = v(pad_probe)
echo "pad_ff = $&pad_ff"
let board_lsh_nh = v(board_lsh_probe)
echo "board_lsh_nh = $&board_lsh_nh"
let board_lsh_q = v(board_lsh_q_probe)
echo "board_lsh_q = $&board_lsh_q"
let board_lg_nh = v(board_lg_probe)
echo "board_lg_nh = $&board_lg_nh"
let board_lg_q = v(board_lg_q_probe)
echo "board_lg_q = $&board_lg_q"
echo "headroom_mv = $&headroom_mv"
echo "headroom_core_mv = $&headroom_core_mv"
echo "switch_mv = $&switch_mv"
echo "smallest margin: $worst_at; smallest switch margin: $switch_at"
.endc
.end
