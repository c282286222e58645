noise of the chain to the held peak, 10 pF strip with leakage
* ============================================================================
* noise.sp : ENC from .noise and the small-signal peak per electron
* ============================================================================
* This is a .noise estimate: the output noise of the held node in track
* mode, divided by the held peak that one electron gives in a small-signal
* transient. ngspice devices are silent in a transient, so nothing else
* can give it.
.include spice/front_end.spice

.param ileak  = 1e-10
.param qsmall = 0.5e-15
.param tevent = 2u

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda  0 {vdd}
vddd    vddd  0 {vddd}
vss     vss   0 0
iibias  vdda  ibias  10u
iishape vdda  ishape 10u
vq      q_read 0 {qsmall}

* ----------------------------------------------------------------------------
* detector
* ----------------------------------------------------------------------------
* Shot noise 2qI of the leakage is the thermal noise of a resistor held at
* 300.15 K, of value 2kT/(q Ileak), AC-coupled so that it carries no DC.
cdet    in    vss 10p
ileak   vss   in  {ileak}
rshot   in    nshot {2*1.380649e-23*300.15/(1.602177e-19*max(ileak,1e-16))} temp=27
cshot   nshot vss 10n
ihit    vss   in  dc 0 ac 1 pwl(0 0 {tevent} 0 {tevent+2n} {qsmall/30n}
+                                {tevent+30n} {qsmall/30n} {tevent+32n} 0)
vinj    inj   vss 0

* ----------------------------------------------------------------------------
* chain in track mode, trims at mid-scale
* ----------------------------------------------------------------------------
vpeak   peak_l vss 0
xlu     peak_l peak_h peak_hb vdda vddd vss level_up
vramp   ramp  vss 1.6
xfe vdda vddd vss in inj ibias ishape peak_h peak_hb ramp cmp vrst_tap ib_ramp
+   vdda vss vss vss vss front_end
* ramp's current input: the diode that the ramp cell puts on its bias line
xramp_load ib_ramp ib_ramp vss vss sg13_hv_nmos w=80u l=16u ng=10

.control
noise v(xfe.held) ihit dec 20 100 1g 1
setplot noise2
set noise_total = $&onoise_total
tran 2n 7u

* ENC, one electron's peak against the output noise
let enc_noise = $noise_total
let enc_held = v(xfe.held)
let enc_charge = v(q_read)[0]
let enc_t_base = 1.9u
let enc_t_from = 2u
let enc_t_to = 7u
source $ROOT/bench/measure/enc.ngs
echo "output_noise_uv = $&output_noise_uv"
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "enc_e = $&enc_e"
.endc
.end
