* ============================================================================
* chain_pins.spice : supplies, detector and control lines of chain benches
* ============================================================================
* The including deck sets ileak, adds its charge source ihit into node in and
* drives peak_s, rrst_s and rrun_s as the control's outputs would. Each line
* reaches the analog side through a kit buffer on VDDD, as in the macro.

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
* control lines, trims at mid-scale
* ----------------------------------------------------------------------------
xbuf_peak peak peak_s vddd vss sg13g2_buf_1
xbuf_rrst rrst rrst_s vddd vss sg13g2_buf_1
xbuf_rrun rrun rrun_s vddd vss sg13g2_buf_1
* BL = 16 and SLOPE = 8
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
* chain, comparator output into the synchroniser's input load
* ----------------------------------------------------------------------------
xcore vdda vddd vss in inj ibias ishape peak rrst rrun cmp
+ bl4 bl3 bl2 bl1 bl0 s3 s2 s1 s0 channel_core
xsync cmp_q cmp vddd vss sg13g2_buf_1

* The stopped ramp has no DC path, so the operating point starts it near
* VRST; the first park resets it.
.ic v(xcore.ramp)=0.68
