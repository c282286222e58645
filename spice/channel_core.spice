* ============================================================================
* channel_core.spice : analog chain, ramp and level shifters
* ============================================================================
* Control-side pins (peak, rrst, rrun, cmp, bl*, s*) are at VDDD level.
.subckt channel_core vdda vddd vss in inj ibias ishape peak rrst rrun cmp
+ bl4 bl3 bl2 bl1 bl0 s3 s2 s1 s0

xfe   vdda vddd vss in inj ibias ishape peak_h peak_hb ramp cmp vrst_tap ib_ramp
+     bl4_h bl3_h bl2_h bl1_h bl0_h front_end
xramp ramp rrst_h rrst_hb rrun_h rrun_hb s0_h s1_h s2_h s3_h vrst_tap vdda vss ib_ramp ramp

* ----------------------------------------------------------------------------
* level shifters
* ----------------------------------------------------------------------------
xlu_peak peak peak_h peak_hb vdda vddd vss level_up
xlu_rrst rrst rrst_h rrst_hb vdda vddd vss level_up
xlu_rrun rrun rrun_h rrun_hb vdda vddd vss level_up
xlu_bl0  bl0  bl0_h  bl0_hb  vdda vddd vss level_up
xlu_bl1  bl1  bl1_h  bl1_hb  vdda vddd vss level_up
xlu_bl2  bl2  bl2_h  bl2_hb  vdda vddd vss level_up
xlu_bl3  bl3  bl3_h  bl3_hb  vdda vddd vss level_up
xlu_bl4  bl4  bl4_h  bl4_hb  vdda vddd vss level_up
xlu_s0   s0   s0_h   s0_hb   vdda vddd vss level_up
xlu_s1   s1   s1_h   s1_hb   vdda vddd vss level_up
xlu_s2   s2   s2_h   s2_hb   vdda vddd vss level_up
xlu_s3   s3   s3_h   s3_hb   vdda vddd vss level_up

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
xw_ramp   ramp    vss cparasitic C=10f
xw_rrst   rrst_h  vss cparasitic C=15f
xw_rrun   rrun_h  vss cparasitic C=15f
.ends channel_core
