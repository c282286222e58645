synthesised control at transistor level, waiting and counting
* ============================================================================
* power_control.sp : energy per cycle of the control as kit cells
* ============================================================================
* Run by scripts/power.sh. The comparator input is held high, so after
* reset the control settles, holds the ramp in reset for 16 cycles (timers
* running, as in IDLE) and then counts. Each window is five cycles.
.include @ROOT@/build/rtl/control_bench_gates.spice

* Energy to a few per cent needs no tighter tolerance, and the run is long.
.option reltol=1e-3

vddd   vddd  0 {vddd}
vclk   clk_s 0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
rclk   clk_s clk 50
cclk   clk   0   200f
xbclk  clk_b clk vddd 0 sg13g2_buf_8
vrst   rst_s 0 pwl(0 0 20n 0 21n {vddd})
rrst   rst_s rst_n 1k
rcmp   vddd  cmp 1k
rforce 0     force 1k
rbl4   vddd  bl4 1k
rbl    0     blz 1k
rs3    vddd  s3  1k

* control outputs loaded like the channel's kit buffers
xctl clk_b rst_n cmp force blz blz blz blz bl4 blz blz blz s3
+ peak rrst rrun c0 c1 c2 c3 c4 c5 c6 c7 valid busy vddd 0 control_bench
cpeak peak 0 5f
crrst rrst 0 5f
crrun rrun 0 5f

.control
save i(vddd) v(vddd) v(rrun) v(rrst)
tran 1n 630n
let half = v(vddd)[0] / 2
meas tran rrst_high find v(rrst) at=350n
meas tran rrun_high find v(rrun) at=580n
meas tran q_wait integ i(vddd) from=345n to=445n
meas tran q_count integ i(vddd) from=525n to=625n
let e_wait_pj = -q_wait * v(vddd)[0] / 5 * 1e12
let e_count_pj = -q_count * v(vddd)[0] / 5 * 1e12
let waiting_ok = rrst_high gt half
let counting_ok = rrun_high gt half
echo "e_wait_pj = $&e_wait_pj"
echo "e_count_pj = $&e_count_pj"
echo "waiting_ok = $&waiting_ok"
echo "counting_ok = $&counting_ok"
.endc
.end
