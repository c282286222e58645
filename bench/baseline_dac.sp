baseline DAC net current, steps and output compliance
* ============================================================================
* baseline_dac.sp : net bladj current over BL, DNL and compliance
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
vdda    vdda   0     {vdd}
vsupply supply 0     {vdd}
ibias   vdda   ibias 10u

* ----------------------------------------------------------------------------
* code inputs, set from the control loop
* ----------------------------------------------------------------------------
vb0  b0in  0  0
vb1  b1in  0  0
vb2  b2in  0  0
vb3  b3in  0  0
vb4  b4in  0  0
rb0  b0in  b0  1k
rb1  b1in  b1  1k
rb2  b2in  b2  1k
rb3  b3in  b3  1k
rb4  b4in  b4  1k

* ----------------------------------------------------------------------------
* device and the holder's summing node
* ----------------------------------------------------------------------------
vcell vdda   vdda_dac 0
xdut  src snk b0 b1 b2 b3 b4 vdda_dac 0 ibias  baseline_dac
vsrc  src    bladj  0
vsnk  bladj  snk    0
vbladj bladj 0      1.0

* ----------------------------------------------------------------------------
* measurements
* ----------------------------------------------------------------------------
.control
op
let supply_tmp = v(supply)
set supply_v = "$&supply_tmp"
setplot const
let vd = $supply_v
let inet = vector(32)
let isrc = vector(32)
let code = 0
let bit = 0
let level = 0
let isrc_lo = 0
let isrc_hi = 0
let isnk_lo = 0
let isnk_hi = 0
while code < 32
  let const.bit = code
  foreach name vb0 vb1 vb2 vb3 vb4
    let const.level = vd * (floor(bit / 2) * 2 ne bit)
    alter $name dc = $&level
    let const.bit = floor(bit / 2)
  end
  op
  let const.inet[code] = i(vsrc) - i(vsnk)
  let const.isrc[code] = i(vsrc)
  let const.code = code + 1
end

* net current into bladj in nA
let inet_na = inet * 1e9
let inet_na_bl0  = inet_na[0]
let inet_na_bl15 = inet_na[15]
let inet_na_bl16 = inet_na[16]
let inet_na_bl17 = inet_na[17]
let inet_na_bl31 = inet_na[31]
echo "inet_na_bl0 = $&inet_na_bl0"
echo "inet_na_bl15 = $&inet_na_bl15"
echo "inet_na_bl16 = $&inet_na_bl16"
echo "inet_na_bl17 = $&inet_na_bl17"
echo "inet_na_bl31 = $&inet_na_bl31"

* steps against the average step
let lsb = (inet[31] - inet[0]) / 31
let worst = 0
let least = 10
let code = 0
while code < 31
  let step = (inet[code + 1] - inet[code]) / lsb
  if abs(step - 1) > worst
    let worst = abs(step - 1)
  end
  if step < least
    let least = step
  end
  let code = code + 1
end
let lsb_na = lsb * 1e9
echo "lsb_na = $&lsb_na"
echo "dnl_lsb = $&worst"
echo "min_step_lsb = $&least"

* compliance of both ports at BL = 31, bladj from 0.5 V to 1.5 V
alter vbladj dc = 0.5
op
let const.isrc_lo = i(vsrc)
let const.isnk_lo = i(vsnk)
alter vbladj dc = 1.5
op
let const.isrc_hi = i(vsrc)
let const.isnk_hi = i(vsnk)
let src_compliance_pct = 100 * abs(isrc_hi - isrc_lo) / isrc[31]
let snk_compliance_pct = 100 * abs(isnk_hi - isnk_lo) / abs(isnk_hi)
echo "src_compliance_pct = $&src_compliance_pct"
echo "snk_compliance_pct = $&snk_compliance_pct"
let icell_ua = i(vcell) * 1e6
echo "icell_ua = $&icell_ua"
.endc
.end
