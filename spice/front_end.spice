* ============================================================================
* front_end.spice : bias, CSA, shaper, baseline DAC, peak hold, comparator
* ============================================================================
* Everything of the channel but the ramp and the level shifters. Chain
* benches drive the ramp pin and PEAK themselves.
.subckt front_end vdda vddd vss in inj ibias ishape peak_h peak_hb ramp cmp
+ vrst_tap ib_ramp bl4_h bl3_h bl2_h bl1_h bl0_h

xbias   ibias vbl vrst_tap ib_csa ib_shaper ib_hold ib_cmp ib_ramp ib_dac vdda vss bias
xcsa    in csa_out inj csa_out vgf vdda vss csa_sn csa_nb csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp csa
xcsab   ib_csa vdda vss csa_nb csa_sn csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp vgf csa_bias
xshaper csa_out shaper_out bladj peak_h peak_hb vbl vgf vdda vss ib_shaper ishape shaper
xdac    bladj bladj bl0_h bl1_h bl2_h bl3_h bl4_h vdda vss ib_dac baseline_dac
xhold   shaper_out held peak_h peak_hb vdda vss ib_hold peak_hold
xcmp    held ramp cmp vdda vddd vss ib_cmp comparator

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
* Estimates for a channel about 150 um by 400 um, at 0.1 fF/um of metal2.
xw_in     in         vss cparasitic C=20f
xw_csa    csa_out    vss cparasitic C=10f
xw_shaper shaper_out vss cparasitic C=10f
xw_held   held       vss cparasitic C=10f
xw_cmp    cmp        vss cparasitic C=20f
xw_vbl    vbl        vss cparasitic C=30f
xw_vrst   vrst_tap   vss cparasitic C=30f
xw_peak   peak_h     vss cparasitic C=30f
xw_peakb  peak_hb    vss cparasitic C=30f
.ends front_end
