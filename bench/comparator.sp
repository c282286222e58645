comparator delay on the conversion ramp
* ============================================================================
* comparator.sp : ramp-crossing delay at both ends of the input range
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
.param slope = 139k
.param low   = 0.55
.param high  = 1.65
vdda   vdda   0       {vdd}
vddd   vddd   0       {vddd}
ibl    vdda   ib_low  10u
ibh    vdda   ib_high 10u

* ----------------------------------------------------------------------------
* held levels and ramps
* ----------------------------------------------------------------------------
* Each ramp starts 200 mV below its held level at 1 us and crosses it at 2.439 us.
vhl    held_l 0  {low}
vhh    held_h 0  {high}
rhl    held_l inp_l  1k
rhh    held_h inp_h  1k
vrl    ramp_l 0  pwl(0 {low-0.2}  1u {low-0.2}  5u {low-0.2+4*slope*1e-6})
vrh    ramp_h 0  pwl(0 {high-0.2} 1u {high-0.2} 5u {high-0.2+4*slope*1e-6})
rrl    ramp_l inn_l  1k
rrh    ramp_h inn_h  1k

* ----------------------------------------------------------------------------
* devices and loads
* ----------------------------------------------------------------------------
xlow   inp_l inn_l out_l vdda vddd 0 ib_low  comparator
xhigh  inp_h inn_h out_h vdda vddd 0 ib_high comparator
cl     out_l  0  10f
ch     out_h  0  10f
abl    [out_l out_h] [dl dh] bridge
.model bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)

.tran 1n 3.2u

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
run
meas tran vlog  find v(vddd) at=10n
let half = vlog/2
meas tran t_low   when v(out_l)=$&half fall=1
meas tran t_high  when v(out_h)=$&half fall=1
meas tran n_low   when v(out_l)=$&half cross=last
meas tran n_high  when v(out_h)=$&half cross=last
meas tran idd     avg i(vdda) from=0.8u to=0.95u
meas tran iddd    avg i(vddd) from=0.8u to=0.95u
let cross = 1u + 0.2/139k
let delay_low_ns  = (t_low - cross)*1e9
let delay_high_ns = (t_high - cross)*1e9
let delay_ns      = max(delay_low_ns, delay_high_ns)
let spread_ns     = abs(delay_high_ns - delay_low_ns)
let extra_edges   = (n_low - t_low)*1e9 + (n_high - t_high)*1e9
let idd_ua        = -idd*1e6/2
let iddd_ua       = -iddd*1e6/2
echo "delay_low_ns = $&delay_low_ns"
echo "delay_high_ns = $&delay_high_ns"
echo "delay_ns = $&delay_ns"
echo "spread_ns = $&spread_ns"
echo "late_edge_ns = $&extra_edges"
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
