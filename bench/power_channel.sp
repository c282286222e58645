whole channel power over 20 us with one 6 fC event
* ============================================================================
* power_channel.sp : supply currents of the channel with the control in d_cosim
* ============================================================================
* Run by scripts/power.sh, which puts the corner's header and netlist in
* front of this deck. The window opens after the start-up search and park.
.include @ROOT@/spice/front_end.spice
.include @ROOT@/spice/channel_core.spice
.include @ROOT@/spice/channel.spice

* Trap at a tolerance of 1e-3 prints the codes and times that gear at 1e-4
* prints, at every corner, in about half the time.
.options method=trap reltol=1e-3

* The CSA has a second operating point with IN low. With the drawn core the
* DC solve at ss fell into it and stopped, so a guess near the working point
* starts it; .nodeset only steers the first iterations.
.nodeset v(in)=2.3 v(xch.xcore.xfe.csa_out)=2.3

.param ileak    = 1e-10
.param qevent   = 6e-15
.param tevent   = 4u
.param tcollect = 30n

vdda    vdda  0 {vdd}
vddd    vddd  0 {vddd}
vss     vss   0 0
iibias  vdda  ibias  10u
iishape vdda  ishape 10u

cdet   in    vss 10p
ileak  vss   in  {ileak}
ihit   vss   in  pwl(0 0 {tevent} 0 {tevent+2n} {qevent/tcollect}
+                     {tevent+tcollect} {qevent/tcollect} {tevent+tcollect+2n} 0)
vinj   inj   vss 0

vclk   clk_s   0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
rclk   clk_s   clk 50
vrst   rst_s   0 pwl(0 0 100n 0 101n {vddd})
rrst   rst_s   rst_n 1k
rforce vss     force 1k
rbl4   vddd bl4 1k
rbl3   vss  bl3 1k
rbl2   vss  bl2 1k
rbl1   vss  bl1 1k
rbl0   vss  bl0 1k
rs3    vddd s3  1k
rs2    vss  s2  1k
rs1    vss  s1  1k
rs0    vss  s0  1k

xch vdda vddd vss in inj ibias ishape clk rst_n force bl4 bl3 bl2 bl1 bl0 s3 s2 s1 s0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid busy channel
.ic v(xch.xcore.ramp)=0.68

.control
save i(vdda) i(vddd) v(vddd) v(xch.rrun) v(busy)
tran 2n 22.5u
let half = v(vddd)[0] / 2
meas tran idda avg i(vdda) from=2.5u to=22.5u
meas tran iddd avg i(vddd) from=2.5u to=22.5u
meas tran supply_a find v(vddd) at=2.5u
let counting = (v(xch.rrun) gt half)
meas tran run_fraction avg counting from=2.5u to=22.5u
meas tran busy_start find v(busy) at=2.5u
let analog_mw = -idda * @VDD@ * 1e3 - iddd * v(vddd)[0] * 1e3
let counting_cycles = run_fraction * 1000
let idle_cycles = 1000 - counting_cycles
let busy_at_start = busy_start / v(vddd)[0]
echo "analog_mw = $&analog_mw"
echo "counting_cycles = $&counting_cycles"
echo "idle_cycles = $&idle_cycles"
echo "busy_at_start = $&busy_at_start"
.endc
.end
