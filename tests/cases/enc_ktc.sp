kTC noise of a 10 pF node through the ENC script
* ============================================================================
* enc_ktc.sp : ENC of an RC node against sqrt(kTC)/q
* ============================================================================
* The 1 Mohm and 10 pF corner at 16 kHz keeps the noise band well inside
* 100 Hz to 1 GHz, and the 10 us decay loses 0.15 % of the peak.

.param qsmall = 0.5e-15
.temp 26.85

ihit    0      held   dc 0 ac 1 pwl(0 0 2u 0 2.002u {qsmall/30n}
+                                   2.03u {qsmall/30n} 2.032u 0)
rnode   held   0      1meg
cnode   held   0      10p
vq      q_read 0      {qsmall}

.control
set num_threads = 1
noise v(held) ihit dec 20 100 1g 1
setplot noise2
set noise_total = $&onoise_total
tran 2n 7u

let enc_noise = $noise_total
let enc_held = v(held)
let enc_charge = v(q_read)[0]
let enc_t_base = 1.9u
let enc_t_from = 2u
let enc_t_to = 7u
source bench/measure/enc.ngs
echo "output_noise_uv = $&output_noise_uv"
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "enc_e = $&enc_e"
.endc
.end
