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
* are printed beside them.
.control
save v(vddd) v(valid) v(xch.rrun) v(xch.cmp) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)
tran 2n 41u
let half = v(vddd)[0] / 2
let fractional = vector(4)
let integer = vector(4)
let index = 0
* The forced conversion releases the ramp at about 8.7 us. Where CMP never
* rose in RESET the control latches CODE = 0 with VALID (an empty
* conversion), the ramp is not released for it, and the pedestal lies below
* the reset level, so it has no crossing to read.
let in_force = (time gt 8.2e-6) * (time lt 10e-6)
let force_empty = vecmax(v(xch.rrun) * in_force) lt half
if force_empty
  meas tran t_valid when v(valid)=$&half rise=1 from=8.2u
  let t_read = t_valid + 50n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran bit_now find v(code$bit) at=$&t_read
    let code = code + 2^$bit * (bit_now gt half)
  end
  let integer[0] = code
  let index = 1
  set starts = ( 16.2 24.2 34.2 )
else
  set starts = ( 8.2 16.2 24.2 34.2 )
end
foreach start $starts
  let t_from = $start * 1e-6
  meas tran t_release when v(xch.rrun)=$&half rise=1 from=$&t_from
  meas tran t_cross when v(xch.cmp)=$&half fall=1 from=$&t_release
  meas tran t_valid when v(valid)=$&half rise=1 from=$&t_release
  let fractional[index] = (t_cross - t_release) / 20e-9
  let t_read = t_valid + 50n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    meas tran bit_now find v(code$bit) at=$&t_read
    let code = code + 2^$bit * (bit_now gt half)
  end
  let integer[index] = code
  let index = index + 1
end
let untrimmed_pedestal = fractional[0]
let untrimmed_gain = (fractional[3] - fractional[1]) / 4
let gain_offset_pct = (untrimmed_gain / 36 - 1) * 100
let pedestal_offset = untrimmed_pedestal - 8
let code_force = integer[0]
let code_1fc = integer[1]
let code_3fc = integer[2]
let code_5fc = integer[3]
let crossing_3fc = fractional[2]
* an empty forced conversion prints its code and no pedestal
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
.endc
.end
