VRST buffer loop gain and output resistance
* ============================================================================
* loop_ramp.sp : VRST buffer margin with Cr off and on, output resistance
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda   0       {vdd}
vddd    vddd   0       {vddd}

* The comparator's other input, the held node, sits at the baseline.
vheld   held   0       0.7

* Each case is its own copy, so all share one operating point. An op taken
* after switching the reset from the control section failed to converge at ss.
* The ramp is stopped at SLOPE = 8 in every case. Cases a and b use a copy
* of the ramp whose buffer feedback gate (XMP5) is on the pin fb, built from
* the netlist by scripts/open_loop.py, with a Tian probe from vrst to fb.
.include build/bench/ramp_open.spice

* ----------------------------------------------------------------------------
* case a: Cr off, test signal at the tap
* ----------------------------------------------------------------------------
irefa   vdda  irefa  10u
xbiasa  irefa vbla tapa ibca ibsa ibha ibka ibra ibda vdda 0  bias
xl1a    ibca ibca 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl2a    ibsa ibsa 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl3a    ibha ibha 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl5a    ibda ibda 0 0  sg13_hv_nmos w=8u l=4u ng=2
vtapa   tapa vrst_tapa dc 0
vrsta   rstina  0 0
vrstba  rstbina 0 {vdd}
rrsta   rstina  rsta  1k
rrstba  rstbina rstba 1k
xduta   rampa rsta rstba 0 vdda 0 0 0 vdda vrst_tapa vdda 0 ibra fba vrsta ramp_open
vproba  vrsta fba dc 0 ac 1
iproba  0 vrsta dc 0 ac 0
xcmpa   held rampa cmpa vdda vddd 0 ibka comparator
xw_rampa rampa 0 cparasitic C=10f
xw_vrsta tapa  0 cparasitic C=30f
xw_rrsta rsta  0 cparasitic C=15f

* The parked ramp floats at DC, so it is held near VRST for the op.
rholda    rampa tapa 1g

* ----------------------------------------------------------------------------
* case b: Cr on through the reset switch, test signal at the tap
* ----------------------------------------------------------------------------
irefb   vdda  irefb  10u
xbiasb  irefb vblb tapb ibcb ibsb ibhb ibkb ibrb ibdb vdda 0  bias
xl1b    ibcb ibcb 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl2b    ibsb ibsb 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl3b    ibhb ibhb 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl5b    ibdb ibdb 0 0  sg13_hv_nmos w=8u l=4u ng=2
vtapb   tapb vrst_tapb dc 0
vrstb   rstinb  0 {vdd}
vrstbb  rstbinb 0 0
rrstb   rstinb  rstb  1k
rrstbb  rstbinb rstbb 1k
xdutb   rampb rstb rstbb 0 vdda 0 0 0 vdda vrst_tapb vdda 0 ibrb fbb vrstb ramp_open
vprobb  vrstb fbb dc 0 ac 1
iprobb  0 vrstb dc 0 ac 0
xcmpb   held rampb cmpb vdda vddd 0 ibkb comparator
xw_rampb rampb 0 cparasitic C=10f
xw_vrstb tapb  0 cparasitic C=30f
xw_rrstb rstb  0 cparasitic C=15f

* ----------------------------------------------------------------------------
* case c: Cr on, test current into the buffer output
* ----------------------------------------------------------------------------
irefc   vdda  irefc  10u
xbiasc  irefc vblc tapc ibcc ibsc ibhc ibkc ibrc ibdc vdda 0  bias
xl1c    ibcc ibcc 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl2c    ibsc ibsc 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl3c    ibhc ibhc 0 0  sg13_hv_nmos w=8u l=4u ng=2
xl5c    ibdc ibdc 0 0  sg13_hv_nmos w=8u l=4u ng=2
vtapc   tapc vrst_tapc dc 0 ac 0
vrstc   rstinc  0 {vdd}
vrstbc  rstbinc 0 0
rrstc   rstinc  rstc  1k
rrstbc  rstbinc rstbc 1k
xdutc   rampc rstc rstbc 0 vdda 0 0 0 vdda vrst_tapc vdda 0 ibrc  ramp
xcmpc   held rampc cmpc vdda vddd 0 ibkc comparator
xw_rampc rampc 0 cparasitic C=10f
xw_vrstc tapc  0 cparasitic C=30f
xw_rrstc rstc  0 cparasitic C=15f
iinjc     0 xdutc.vrst dc 0 ac 1

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
* Cases a and b give the margin from the Tian probe, and case c the output
* resistance with the loop closed inside the cell.
.control
* Tian probe: voltage injection, then current injection, both cases at once
ac dec 40 1k 2g
let vx1a = v(vrsta)
let ix1a = i(vproba)
let vx1b = v(vrstb)
let ix1b = i(vprobb)
alter vproba ac = 0
alter iproba ac = 1
alter vprobb ac = 0
alter iprobb ac = 1
ac dec 40 1k 2g

* Cr off
let tian_vx1 = ac1.vx1a
let tian_ix1 = ac1.ix1a
let tian_vx2 = v(vrsta)
let tian_ix2 = i(vproba)
source $ROOT/bench/measure/tian.ngs
set margin_fu = ugf_off
set margin_phase = ph_off
source $ROOT/bench/measure/margin.ngs
let pm_off_deg = margin_deg
let ugf_off_mhz = margin_hz / 1e6
let a0_db = db(loop_mag[0])
echo "pm_off_deg = $&pm_off_deg"
echo "ugf_off_mhz = $&ugf_off_mhz"
echo "a0_db = $&a0_db"

* Cr on
let tian_vx1 = ac1.vx1b
let tian_ix1 = ac1.ix1b
let tian_vx2 = v(vrstb)
let tian_ix2 = i(vprobb)
source $ROOT/bench/measure/tian.ngs
set margin_fu = ugf_on
set margin_phase = ph_on
source $ROOT/bench/measure/margin.ngs
let pm_on_deg = margin_deg
let ugf_on_mhz = margin_hz / 1e6
echo "pm_on_deg = $&pm_on_deg"
echo "ugf_on_mhz = $&ugf_on_mhz"

* the lesser of the two
let worst_of = vector(2)
let worst_of[0] = pm_off_deg
let worst_of[1] = pm_on_deg
source $ROOT/bench/measure/worst.ngs
let pm_deg = worst_least
echo "pm_deg = $&pm_deg"

* output resistance with Cr on
let zout = mag(v(xdutc.vrst))
meas ac rout_1khz find zout at=1k
meas ac rout_1mhz find zout at=1meg
let rout_kohm = rout_1khz / 1e3
let rout_1mhz_kohm = rout_1mhz / 1e3
echo "rout_kohm = $&rout_kohm"
echo "rout_1mhz_kohm = $&rout_1mhz_kohm"
.endc
.end
