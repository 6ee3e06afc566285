numtune captrim: S11 minimum against the cap code
.include $ROOT/benches/defaults.spice
.include $ROOT/benches/environment.spice

.include $ROOT/benches/ports.spice

* The reset cap code as a node voltage, read before the sweep moves cap_code
Vreset_code reset_code 0 {cap_code}

.control
set num_threads=1
let fmin = vector(16)
let peak = vector(2)
let levels = vector(2)
let code = 0

* Code pins are set by altering their drivers, because a reset reloads the kit's models. The
* supply and the reset code go into a vector made before the first analysis, which outlives it.
op
let levels[0] = v(vdd)
let levels[1] = v(reset_code)
while code < 16
  let c0 = levels[0] * (floor(code / 1) - 2 * floor(code / 2))
  let c1 = levels[0] * (floor(code / 2) - 2 * floor(code / 4))
  let c2 = levels[0] * (floor(code / 4) - 2 * floor(code / 8))
  let c3 = levels[0] * (floor(code / 8) - 2 * floor(code / 16))
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  alter vc2 dc = $&c2
  alter vc3 dc = $&c3

  * 2.5 MHz steps, under a tenth of the smallest code step
  sp lin 361 2.1e9 3.0e9
  let s11_mag = abs(s_1_1)
  meas sp f_at min_at s11_mag
  meas sp s11_centre find s11_mag at=2.6e9
  let fmin[code] = f_at
  * an if on an indexed vector never holds here, so the test goes through a scalar
  let from_reset = abs(code - levels[1])
  if from_reset < 0.5
    let s21_mag = abs(s_2_1)
    meas sp f_s21 max_at s21_mag
    let peak[0] = f_s21 / 1e9
  end
  let s11_centre_db = 20 * log10(s11_centre)
  echo "f_code$&code = $&f_at"
  echo "s11_centre_code$&code = $&s11_centre_db"

  * the 2.4 GHz band's channels
  sp lin 11 2.4e9 2.4835e9
  let s11_band_db = 20 * log10(vecmax(abs(s_1_1)))
  echo "s11_band_code$&code = $&s11_band_db"
  let code = code + 1
end

* every step must move the minimum the same way
let rising = 1
let falling = 1
let code = 1
while code < 16
  if fmin[code] <= fmin[code - 1]
    let rising = 0
  end
  if fmin[code] >= fmin[code - 1]
    let falling = 0
  end
  let code = code + 1
end
let f_lowest_ghz = vecmin(fmin) / 1e9
let f_highest_ghz = vecmax(fmin) / 1e9
let monotonic = rising + falling
echo "f_lowest_ghz = $&f_lowest_ghz"
echo "f_highest_ghz = $&f_highest_ghz"
let f_code0_ghz = fmin[0] / 1e9
echo "f_code0_ghz = $&f_code0_ghz"
echo "monotonic = $&monotonic"
let s21_peak_ghz = peak[0]
echo "s21_peak_ghz = $&s21_peak_ghz"
op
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
.endc
.end
