peak_hold loop gain in track
* ============================================================================
* loop_hold.sp : track-mode loop gain of the peak detector, Tian probe
* ============================================================================

* The feedback gate (XM6) of peak_hold moves to the pin fb of an opened copy,
* built from the netlist by scripts/open_loop.py, so the probe can sit
* between out and fb.
.include build/bench/peak_hold_open.spice

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vdda    vdda    0       {vdd}
vddd    vddd    0       {vddd}
ibh     vdda    ib_h    10u
ibc     vdda    ib_c    10u
ibcsa   vdda    ibcsa   10u
ibsh    vdda    ibsh    10u
ishape  vdda    ishape  10u
vladder ladder  0       0.7
rladder ladder  vbl     70k
cladder vbl     0       10p
ibd     vdda    ib_d    10u
vbl4    bl4     0       {vdd}
vbl0    bl0     0       0
vpeak   peak    0       0
vpeakb  peakb   0       {vdd}

* ----------------------------------------------------------------------------
* source: the chain's own shaper output
* ----------------------------------------------------------------------------
* The input is driven by the shaper itself, which sits at its baseline. Its
* output is about 400 kOhm up to 1 MHz and 30 kOhm at the crossover. An ideal
* level shift sets the three input levels without loading it.
cdet    det     0       10p
ileak   0       det     100p
vinj    inj     0       0
xcsa    det csa_out inj csa_out vgf vdda 0 csa_sn csa_nb csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp csa
xcsab   ibcsa vdda 0 csa_nb csa_sn csa_vcp1f csa_vcn1 csa_vcn csa_vcp csa_vbp vgf csa_bias
xsh     csa_out sh_out bladj peak peakb vbl vgf vdda 0 ibsh ishape shaper
xw_csa  csa_out 0       cparasitic C=10f
xw_sh   sh_out  0       cparasitic C=10f
xdac    bladj bladj bl0 bl0 bl0 bl0 bl4 vdda 0 ib_d baseline_dac
vin     in      sh_out  -0.05

* ----------------------------------------------------------------------------
* opened loop, probe and the held net's loads
* ----------------------------------------------------------------------------
xdut    in out peak peakb vdda 0 ib_h fb peak_hold_open
vprobe  out     fb      dc 0 ac 1
iprobe  0       out     dc 0 ac 0
vramp   ramp    0       0.6
xcmp    out ramp cmp vdda vddd 0 ib_c comparator
xw_held out     0       cparasitic C=10f
xw_cmp  cmp     0       cparasitic C=20f

* ----------------------------------------------------------------------------
* loop gain at three input levels
* ----------------------------------------------------------------------------
.control
* A sourced script loads an empty circuit, so every analysis runs first.

* input at 0.65 V
alter vin dc = -0.05
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 100 10g
let vx1 = v(out)
let ix1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g

* input at 1.2 V
alter vin dc = 0.5
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 100 10g
let vx1 = v(out)
let ix1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g

* input at 1.65 V
alter vin dc = 0.95
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 100 10g
let vx1 = v(out)
let ix1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 10g

* loop gain at each level, crossing found in dB
set margin_fu = fu
set margin_phase = phu
set margin_db

setplot ac2
let tian_vx1 = ac1.vx1
let tian_ix1 = ac1.ix1
let tian_vx2 = v(out)
let tian_ix2 = i(vprobe)
source $ROOT/bench/measure/tian.ngs
source $ROOT/bench/measure/margin.ngs
let pm = margin_deg
let ugf = margin_hz/1e6
let dc_db = loop_mag[0]
echo "pm_low_deg = $&pm"
echo "dc_gain_low_db = $&dc_db"

setplot ac4
let tian_vx1 = ac3.vx1
let tian_ix1 = ac3.ix1
let tian_vx2 = v(out)
let tian_ix2 = i(vprobe)
source $ROOT/bench/measure/tian.ngs
source $ROOT/bench/measure/margin.ngs
let pm = margin_deg
let ugf = margin_hz/1e6
let dc_db = loop_mag[0]
echo "pm_mid_deg = $&pm"
echo "dc_gain_mid_db = $&dc_db"

setplot ac6
let tian_vx1 = ac5.vx1
let tian_ix1 = ac5.ix1
let tian_vx2 = v(out)
let tian_ix2 = i(vprobe)
source $ROOT/bench/measure/tian.ngs
source $ROOT/bench/measure/margin.ngs
let pm = margin_deg
let ugf = margin_hz/1e6
let dc_db = loop_mag[0]
echo "pm_high_deg = $&pm"
echo "dc_gain_high_db = $&dc_db"

* least margin and highest crossing of the three
let worst_of = vector(3)
let worst_of[0] = ac2.pm
let worst_of[1] = ac4.pm
let worst_of[2] = ac6.pm
source $ROOT/bench/measure/worst.ngs
let pm_deg = worst_least
let worst_of[0] = ac2.ugf
let worst_of[1] = ac4.ugf
let worst_of[2] = ac6.ugf
source $ROOT/bench/measure/worst.ngs
let ugf_mhz = worst_most
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
