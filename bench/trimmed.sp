untrimmed channel: forced conversion, then 1, 3 and 5 fC, BL = 16, SLOPE = 8
* ============================================================================
* trimmed.sp : untrimmed pedestal, gain and offsets from crossing times
* ============================================================================
.include spice/front_end.spice
.include spice/channel_core.spice
.include spice/channel.spice

.param ileak   = 1e-10
.param tforce  = 2.5u
.param tcollect = 30n

* ----------------------------------------------------------------------------
* collected charge
* ----------------------------------------------------------------------------
* 1, 3 and 5 fC at 10.5, 18.5 and 28.5 us, 30 ns trapezoids of Q/30 ns
ihit   vss   in  pwl(0 0 10.5u 0 10.502u 33.33n 10.53u 33.33n 10.532u 0
+                     18.5u 0 18.502u 100n 18.53u 100n 18.532u 0
+                     28.5u 0 28.502u 166.7n 28.53u 166.7n 28.532u 0)

.include bench/channel_pins.spice

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Each code is read from the comparator's crossing during RUN, in fractional
* cycles of 20 ns from the ramp's release. The counter's code counts the same
* cycles, since its two synchroniser cycles are taken off. The integer codes
* from the pins are printed beside them.
.control
save v(vddd) v(valid) v(xch.rrun) v(xch.cmp) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)
tran 2n 41u
let half = v(vddd)[0] / 2

* integer codes, one rise of VALID per conversion: forced, 1, 3 and 5 fC
let code_half = half
let hits = vector(4)
let hits[0] = 2.5u
let hits[1] = 10.5u
let hits[2] = 18.5u
let hits[3] = 28.5u
let integer = vector(4)
let k = 0
foreach edge 1 2 3 4
  let integer[k] = -1
  let code_hit = hits[k]
  set code_edge = $edge
  set code_valid = t_valid_$edge
  set code_bit = bit_$edge
  source $ROOT/bench/measure/code.ngs
  let integer[k] = code_value
  let k = k + 1
end

* A code of 0 is an empty conversion: CMP never rose in RESET, the ramp was
* not released, and the pedestal lies below the reset level with no
* crossing to read. A real code is never 0.
let force_empty = integer[0] eq 0
let codes_ok = vecmin(integer) ge 0
let fractional = vector(4)
let k = 0
foreach start 8.2 16.2 24.2 34.2
  let t_release = -1
  let t_cross = -1
  let t_from = $start * 1e-6
  if integer[k] > 0
    meas tran t_release when v(xch.rrun)=$&half rise=1 from=$&t_from
    if t_release > 0
      meas tran t_cross when v(xch.cmp)=$&half fall=1 from=$&t_release
    end
    if t_cross > t_release
      let fractional[k] = (t_cross - t_release) / 20e-9
    else
      let codes_ok = 0
    end
  else
    if k > 0
      let codes_ok = 0
    end
  end
  let k = k + 1
end

if codes_ok eq 1
  let untrimmed_pedestal = fractional[0]
  let untrimmed_gain = (fractional[3] - fractional[1]) / 4
  let gain_offset_pct = (untrimmed_gain / 36 - 1) * 100
  let pedestal_offset = untrimmed_pedestal - 8
  let code_force = integer[0]
  let code_1fc = integer[1]
  let code_3fc = integer[2]
  let code_5fc = integer[3]
  let crossing_3fc = fractional[2]
  echo "force_empty = $&force_empty"
  if force_empty eq 0
    echo "untrimmed_pedestal = $&untrimmed_pedestal"
    echo "pedestal_offset = $&pedestal_offset"
  end
  echo "untrimmed_gain = $&untrimmed_gain"
  echo "gain_offset_pct = $&gain_offset_pct"
  echo "crossing_3fc = $&crossing_3fc"
  echo "code_force = $&code_force"
  echo "code_1fc = $&code_1fc"
  echo "code_3fc = $&code_3fc"
  echo "code_5fc = $&code_5fc"
else
  echo "trimmed: error: a code or a crossing could not be read"
end
.endc
.end
