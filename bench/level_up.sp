level_up delay and static current
* ============================================================================
* level_up.sp : delay into 300 fF and static VDDA current
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and stimulus
* ----------------------------------------------------------------------------
vdda   vdda   0    {vdd}
vddd   vddd   0    {vddd}
vpulse drive  0    pulse(0 {vddd} 200n 1n 1n 300n 600n)
rsrc   drive  in   1k

* ----------------------------------------------------------------------------
* device and loads
* ----------------------------------------------------------------------------
xdut   in out outb vdda vddd 0 level_up
cout   out    0    300f
coutb  outb   0    300f

.tran 0.1n 800n

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
run
meas tran vsup  find v(vdda) at=10n
meas tran vlog  find v(vddd) at=10n
let half_a = vsup/2
let half_d = vlog/2
meas tran t_rise  trig v(in) val=$&half_d rise=1 targ v(out)  val=$&half_a rise=1
meas tran t_fall  trig v(in) val=$&half_d fall=1 targ v(out)  val=$&half_a fall=1
meas tran t_outb  trig v(in) val=$&half_d rise=1 targ v(outb) val=$&half_a fall=1
meas tran i_low   avg i(vdda) from=150n to=195n
meas tran i_high  avg i(vdda) from=450n to=495n
let delay_rise_ns = t_rise*1e9
let delay_fall_ns = max(t_fall, t_outb)*1e9
let idd_static_ua = max(abs(i_low), abs(i_high))*1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "idd_static_ua = $&idd_static_ua"
.endc
.end
