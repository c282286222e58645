untrimmed chain: forced conversion, then 1, 3 and 5 fC on the control's sequence, BL = 16, SLOPE = 8
* ============================================================================
* trimmed.sp : untrimmed pedestal, gain and offsets from crossing times
* ============================================================================
* The control's sequence is played from sources on a 20 ns grid whose edges
* lie at 5.05 ns + k x 20 ns, each output 0.25 ns after its edge as in the
* macro: WAIT of 290 cycles from PEAK, RESET of 16, RUN of the full 257
* cycles that a saturating count takes, LATCH, and the park after it.
.include spice/front_end.spice
.include spice/channel_core.spice

.param ileak = 1e-10
.param tc    = 20n
.param te    = 5.2n
.param tr    = 0.2n

* ----------------------------------------------------------------------------
* collected charge
* ----------------------------------------------------------------------------
* 1, 3 and 5 fC at cycles 700, 1350 and 2000, 30 ns trapezoids of Q/30 ns
ihit   vss   in  pwl(0 0 14.005u 0 14.007u 33.33n 14.035u 33.33n 14.037u 0
+                     27.005u 0 27.007u 100n 27.035u 100n 27.037u 0
+                     40.005u 0 40.007u 166.7n 40.035u 166.7n 40.037u 0)

* ----------------------------------------------------------------------------
* control sequence
* ----------------------------------------------------------------------------
* conversion   PEAK        RAMP_RST                RAMP_RUN
* start park               2-18                    18-25
* forced       60-624      350-366, 624-640        366-623, 640-647
* 1 fC         710-1274    1000-1016, 1274-1290    1016-1273, 1290-1297
* 3 fC         1360-1924   1650-1666, 1924-1940    1666-1923, 1940-1947
* 5 fC         2010-2574   2300-2316, 2574-2590    2316-2573, 2590-2597
vpeak peak_s 0 pwl(0 0
+ {te+60*tc}   0 {te+60*tc+tr}   {vddd} {te+624*tc}  {vddd} {te+624*tc+tr}  0
+ {te+710*tc}  0 {te+710*tc+tr}  {vddd} {te+1274*tc} {vddd} {te+1274*tc+tr} 0
+ {te+1360*tc} 0 {te+1360*tc+tr} {vddd} {te+1924*tc} {vddd} {te+1924*tc+tr} 0
+ {te+2010*tc} 0 {te+2010*tc+tr} {vddd} {te+2574*tc} {vddd} {te+2574*tc+tr} 0)
vrrst rrst_s 0 pwl(0 0
+ {te+2*tc}    0 {te+2*tc+tr}    {vddd} {te+18*tc}   {vddd} {te+18*tc+tr}   0
+ {te+350*tc}  0 {te+350*tc+tr}  {vddd} {te+366*tc}  {vddd} {te+366*tc+tr}  0
+ {te+624*tc}  0 {te+624*tc+tr}  {vddd} {te+640*tc}  {vddd} {te+640*tc+tr}  0
+ {te+1000*tc} 0 {te+1000*tc+tr} {vddd} {te+1016*tc} {vddd} {te+1016*tc+tr} 0
+ {te+1274*tc} 0 {te+1274*tc+tr} {vddd} {te+1290*tc} {vddd} {te+1290*tc+tr} 0
+ {te+1650*tc} 0 {te+1650*tc+tr} {vddd} {te+1666*tc} {vddd} {te+1666*tc+tr} 0
+ {te+1924*tc} 0 {te+1924*tc+tr} {vddd} {te+1940*tc} {vddd} {te+1940*tc+tr} 0
+ {te+2300*tc} 0 {te+2300*tc+tr} {vddd} {te+2316*tc} {vddd} {te+2316*tc+tr} 0
+ {te+2574*tc} 0 {te+2574*tc+tr} {vddd} {te+2590*tc} {vddd} {te+2590*tc+tr} 0)
vrrun rrun_s 0 pwl(0 0
+ {te+18*tc}   0 {te+18*tc+tr}   {vddd} {te+25*tc}   {vddd} {te+25*tc+tr}   0
+ {te+366*tc}  0 {te+366*tc+tr}  {vddd} {te+623*tc}  {vddd} {te+623*tc+tr}  0
+ {te+640*tc}  0 {te+640*tc+tr}  {vddd} {te+647*tc}  {vddd} {te+647*tc+tr}  0
+ {te+1016*tc} 0 {te+1016*tc+tr} {vddd} {te+1273*tc} {vddd} {te+1273*tc+tr} 0
+ {te+1290*tc} 0 {te+1290*tc+tr} {vddd} {te+1297*tc} {vddd} {te+1297*tc+tr} 0
+ {te+1666*tc} 0 {te+1666*tc+tr} {vddd} {te+1923*tc} {vddd} {te+1923*tc+tr} 0
+ {te+1940*tc} 0 {te+1940*tc+tr} {vddd} {te+1947*tc} {vddd} {te+1947*tc+tr} 0
+ {te+2316*tc} 0 {te+2316*tc+tr} {vddd} {te+2573*tc} {vddd} {te+2573*tc+tr} 0
+ {te+2590*tc} 0 {te+2590*tc+tr} {vddd} {te+2597*tc} {vddd} {te+2597*tc+tr} 0)

.include bench/chain_pins.spice

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Each code is the comparator's fall after the ramp's release, in cycles
* from the release edge. The counter samples CMP on every edge and takes off
* its two synchroniser cycles, so its code is that figure rounded up, and
* 255 when CMP has not fallen by the end of RUN. CMP must be high two edges
* before the release, as RESET needs, or the conversion is empty (code 0).
.control
save v(vddd) v(cmp)
* Steps of up to 10 ns through the idle stretches print the codes and
* crossings of 2 ns steps in half the time.
tran 2n 52.1u 0 10n
let half = v(vddd)[0] / 2

let release = vector(4)
let release[0] = 366
let release[1] = 1016
let release[2] = 1666
let release[3] = 2316
let fractional = vector(4)
let integer = vector(4)
let k = 0
while k lt 4
  let t_edge = 5.05e-9 + release[k] * 20e-9
  let t_armed = t_edge - 41e-9
  let t_end = t_edge + 257 * 20e-9
  let t_cross = -1
  meas tran cmp_armed find v(cmp) at=$&t_armed
  meas tran t_cross when v(cmp)=$&half fall=1 from=$&t_edge
  let fractional[k] = -1
  if cmp_armed lt half
    let integer[k] = 0
  else
    if (t_cross gt t_edge) * (t_cross lt t_end) eq 1
      let fractional[k] = (t_cross - t_edge) / 20e-9
      let integer[k] = ceil(fractional[k])
    else
      let integer[k] = 255
    end
  end
  let k = k + 1
end

* The charges must convert within range, and the forced conversion may be
* empty, which leaves its pedestal below the reset level with no figure.
let force_empty = integer[0] eq 0
let codes_ok = (fractional[1] gt 0) * (fractional[2] gt 0) * (fractional[3] gt 0)
if codes_ok eq 1
  let untrimmed_gain = (fractional[3] - fractional[1]) / 4
  let gain_offset_pct = (untrimmed_gain / 36 - 1) * 100
  let crossing_3fc = fractional[2]
  let code_force = integer[0]
  let code_1fc = integer[1]
  let code_3fc = integer[2]
  let code_5fc = integer[3]
  echo "force_empty = $&force_empty"
  if fractional[0] gt 0
    let untrimmed_pedestal = fractional[0]
    let pedestal_offset = untrimmed_pedestal - 8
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
  echo "trimmed: error: a charge gave no crossing within RUN"
end
.endc
.end
