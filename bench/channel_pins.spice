* ============================================================================
* channel_pins.spice : supplies, detector, pins and loads of channel benches
* ============================================================================
* The including deck sets ileak and tforce and adds its own charge source
* ihit into node in.

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda  0 {vdd}
vddd    vddd  0 {vddd}
vss     vss   0 0
iibias  vdda  ibias  10u
iishape vdda  ishape 10u

* ----------------------------------------------------------------------------
* detector: 10 pF strip and its leakage
* ----------------------------------------------------------------------------
cdet    in    vss 10p
ileak   vss   in  {ileak}
vinj    inj   vss 0

* ----------------------------------------------------------------------------
* clock, reset, FORCE and trims through their source impedances
* ----------------------------------------------------------------------------
vclk   clk_s   0 pulse(0 {vddd} 5n 100p 100p 9.9n 20n)
rclk   clk_s   clk 50
vrst   rst_s   0 pwl(0 0 100n 0 101n {vddd})
rrst   rst_s   rst_n 1k
vforce force_s 0 pwl(0 0 {tforce} 0 {tforce+1n} {vddd} {tforce+100n} {vddd} {tforce+101n} 0)
rforce force_s force 1k
* BL = 16 and SLOPE = 8, mid-scale trims
rbl4   vddd bl4 1k
rbl3   vss  bl3 1k
rbl2   vss  bl2 1k
rbl1   vss  bl1 1k
rbl0   vss  bl0 1k
rs3    vddd s3  1k
rs2    vss  s2  1k
rs1    vss  s1  1k
rs0    vss  s0  1k

* ----------------------------------------------------------------------------
* channel, outputs loaded by 20 fF each
* ----------------------------------------------------------------------------
xch vdda vddd vss in inj ibias ishape clk rst_n force bl4 bl3 bl2 bl1 bl0 s3 s2 s1 s0
+ code7 code6 code5 code4 code3 code2 code1 code0 valid busy channel
cl7 code7 0 20f
cl6 code6 0 20f
cl5 code5 0 20f
cl4 code4 0 20f
cl3 code3 0 20f
cl2 code2 0 20f
cl1 code1 0 20f
cl0 code0 0 20f
clv valid 0 20f
clb busy  0 20f

* The stopped ramp has no DC path, so the operating point starts it near
* VRST; the control resets it at once.
.ic v(xch.xcore.ramp)=0.68
