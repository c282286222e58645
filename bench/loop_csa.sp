charge amplifier loop gain with the 10 pF strip
* ============================================================================
* loop_csa.sp : CSA loop margin, Tian probe at the feedback node
* ============================================================================

.param ileak=1e-10

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
ibcsa   vdda    ibcsa   10u
ibsh    vdda    ibsh    10u
ishape  vdda    ishape  10u
vladder ladder  0       0.7
rladder ladder  vbl     70k
cladder vbl     0       10p
vpeak   peak    0       0
vpeakb  peakb   0       {vdd}
ibh     vdda    ib_h    10u
ibd     vdda    ib_d    10u
vbl4    bl4     0       {vdd}
vbl0    bl0     0       0

* ----------------------------------------------------------------------------
* detector and amplifier, loaded by the shaper
* ----------------------------------------------------------------------------
cdet    in      0       10p
ileak   0       in      {ileak}
vinj    inj     0       0
xcsa    in out inj fb vgf vdda 0 csa_sn csa_nb csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp csa
xcsab   ibcsa vdda 0 csa_nb csa_sn csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp vgf csa_bias
xsh     out sout bladj peak peakb vbl vgf vdda 0 ibsh ishape shaper

* the channel's loads: wires, baseline DAC at BL = 16, peak hold in track
xw_in   in      0       cparasitic C=20f
xw_csa  out     0       cparasitic C=10f
xw_sh   sout    0       cparasitic C=10f
xdac    bladj bladj bl0 bl0 bl0 bl0 bl4 vdda 0 ib_d baseline_dac
xhold   sout held peak peakb vdda 0 ib_h peak_hold
xw_held held    0       cparasitic C=10f

* loop broken between the amplifier output and the feedback network
vprobe  fb      out     dc 0 ac 1
iprobe  0       fb      dc 0 ac 0

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
set noaskquit
ac dec 40 100 1g
let vx1 = v(fb)
let ix1 = i(vprobe)
let amp = abs(v(out)/v(in))
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 1g

* loop gain and margin
let tian_vx1 = ac1.vx1
let tian_ix1 = ac1.ix1
let tian_vx2 = v(fb)
let tian_ix2 = i(vprobe)
source $ROOT/bench/measure/tian.ngs
set margin_fu = fu
set margin_phase = phu
source $ROOT/bench/measure/margin.ngs
let pm_deg = margin_deg
let ugf_mhz = margin_hz/1e6

* A0 from the open-loop gain at 1 kHz, and beta from T over A at 400 kHz
* where both the feedback and the input are capacitive.
let mag = abs(loop_gain)
let beta = mag[136]/ac1.amp[136]
let a0 = ac1.amp[40]
let a0_beta = a0*beta
let beta_inv = 1/beta
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "a0 = $&a0"
echo "beta_inv = $&beta_inv"
echo "a0_beta = $&a0_beta"
.endc
.end
