untrimmed gain and pedestal of the chain, forced, 1 and 5 fC, BL = 16, SLOPE = 8
* ============================================================================
* spread.sp : short chain transient for the mismatch spread
* ============================================================================
* The control's sequence is played from sources on a 20 ns grid whose edges
* lie at 5.05 ns + k x 20 ns, each output 0.25 ns after its edge as in the
* macro. WAIT is cut to 100 cycles, since every peak is over within 1.2 us,
* and RUN to what each charge needs, so the deck stays short enough for a
* long mismatch run. The trimmed bench plays the full sequence.
.include spice/front_end.spice
.include spice/channel_core.spice

.param ileak = 1e-10
.param tc    = 20n
.param te    = 5.2n
.param tr    = 0.2n

* ----------------------------------------------------------------------------
* collected charge
* ----------------------------------------------------------------------------
* 1 fC at cycle 240 and 5 fC at cycle 520, 30 ns trapezoids of Q/30 ns
ihit   vss   in  pwl(0 0 4.805u 0 4.807u 33.33n 4.835u 33.33n 4.837u 0
+                     10.405u 0 10.407u 166.7n 10.435u 166.7n 10.437u 0)

* ----------------------------------------------------------------------------
* control sequence
* ----------------------------------------------------------------------------
* conversion   PEAK       RAMP_RST             RAMP_RUN
* forced       20-201     120-136, 201-217     136-200, 217-224
* 1 fC         250-467    350-366, 467-483     366-466, 483-490
* 5 fC         530-902    630-646, 902-918     646-901, 918-925
vpeak peak_s 0 pwl(0 0
+ {te+20*tc}  0 {te+20*tc+tr}  {vddd} {te+201*tc} {vddd} {te+201*tc+tr} 0
+ {te+250*tc} 0 {te+250*tc+tr} {vddd} {te+467*tc} {vddd} {te+467*tc+tr} 0
+ {te+530*tc} 0 {te+530*tc+tr} {vddd} {te+902*tc} {vddd} {te+902*tc+tr} 0)
vrrst rrst_s 0 pwl(0 0
+ {te+120*tc} 0 {te+120*tc+tr} {vddd} {te+136*tc} {vddd} {te+136*tc+tr} 0
+ {te+201*tc} 0 {te+201*tc+tr} {vddd} {te+217*tc} {vddd} {te+217*tc+tr} 0
+ {te+350*tc} 0 {te+350*tc+tr} {vddd} {te+366*tc} {vddd} {te+366*tc+tr} 0
+ {te+467*tc} 0 {te+467*tc+tr} {vddd} {te+483*tc} {vddd} {te+483*tc+tr} 0
+ {te+630*tc} 0 {te+630*tc+tr} {vddd} {te+646*tc} {vddd} {te+646*tc+tr} 0
+ {te+902*tc} 0 {te+902*tc+tr} {vddd} {te+918*tc} {vddd} {te+918*tc+tr} 0)
vrrun rrun_s 0 pwl(0 0
+ {te+136*tc} 0 {te+136*tc+tr} {vddd} {te+200*tc} {vddd} {te+200*tc+tr} 0
+ {te+217*tc} 0 {te+217*tc+tr} {vddd} {te+224*tc} {vddd} {te+224*tc+tr} 0
+ {te+366*tc} 0 {te+366*tc+tr} {vddd} {te+466*tc} {vddd} {te+466*tc+tr} 0
+ {te+483*tc} 0 {te+483*tc+tr} {vddd} {te+490*tc} {vddd} {te+490*tc+tr} 0
+ {te+646*tc} 0 {te+646*tc+tr} {vddd} {te+901*tc} {vddd} {te+901*tc+tr} 0
+ {te+918*tc} 0 {te+918*tc+tr} {vddd} {te+925*tc} {vddd} {te+925*tc+tr} 0)

.include bench/chain_pins.spice

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Each code is the comparator's fall after the ramp's release, in cycles
* from the release edge. CMP must be high two edges before the release, as
* the control's RESET needs, or the conversion is empty.
.control
save v(vddd) v(cmp) v(xcore.ramp) v(xcore.xfe.held) v(xcore.xfe.vbl)
tran 2n 18.6u
let half = v(vddd)[0] / 2

let release = vector(3)
let release[0] = 136
let release[1] = 366
let release[2] = 646
let fractional = vector(3)
let armed = vector(3)
let k = 0
while k lt 3
  let t_edge = 5.05e-9 + release[k] * 20e-9
  let t_armed = t_edge - 41e-9
  let t_cross = -1
  meas tran cmp_armed find v(cmp) at=$&t_armed
  let armed[k] = cmp_armed gt half
  meas tran t_cross when v(cmp)=$&half fall=1 from=$&t_edge
  if t_cross gt t_edge
    let fractional[k] = (t_cross - t_edge) / 20e-9
  else
    let fractional[k] = -1
  end
  let k = k + 1
end

* held values against the tracked baseline, and the ramp's slope
meas tran vbl_v     find v(xcore.xfe.vbl)  at=2u
meas tran held_base find v(xcore.xfe.held) at=4.7u
meas tran held_1fc  find v(xcore.xfe.held) at=6.9u
meas tran base_5fc  find v(xcore.xfe.held) at=10.3u
meas tran held_5fc  find v(xcore.xfe.held) at=12.5u
meas tran ramp_a    find v(xcore.ramp) at=14u
meas tran ramp_b    find v(xcore.ramp) at=16u
meas tran vrst_v    find v(xcore.ramp) at=12.9u

let force_empty = armed[0] eq 0
if armed[1] * armed[2] * (fractional[1] gt 0) * (fractional[2] gt 0) eq 1
  let untrimmed_gain = (fractional[2] - fractional[1]) / 4
  let gain_offset_pct = (untrimmed_gain / 36 - 1) * 100
  let held_1fc_mv = (held_1fc - held_base) * 1e3
  let held_5fc_mv = (held_5fc - base_5fc) * 1e3
  let baseline_mv = (held_base - vbl_v) * 1e3
  let vrst_mv = (vrst_v - vbl_v) * 1e3
  let ramp_mv_per_us = (ramp_b - ramp_a) / 2 * 1e3
  echo "force_empty = $&force_empty"
  if (force_empty eq 0) * (fractional[0] gt 0) eq 1
    let untrimmed_pedestal = fractional[0]
    echo "untrimmed_pedestal = $&untrimmed_pedestal"
  end
  echo "untrimmed_gain = $&untrimmed_gain"
  echo "gain_offset_pct = $&gain_offset_pct"
  echo "held_1fc_mv = $&held_1fc_mv"
  echo "held_5fc_mv = $&held_5fc_mv"
  echo "baseline_mv = $&baseline_mv"
  echo "vrst_mv = $&vrst_mv"
  echo "ramp_mv_per_us = $&ramp_mv_per_us"
else
  echo "spread: error: a crossing could not be read"
end
.endc
.end
