INL with the larger residual negative, at 4.5 fC
* ============================================================================
* inl_low_late.sp : worst residual negative and late
* ============================================================================
rload   a  0  1k

.control
set num_threads = 1
op
let inl_charge = vector(5)
let inl_charge[0] = 0.25
let inl_charge[1] = 1.5
let inl_charge[2] = 3
let inl_charge[3] = 4.5
let inl_charge[4] = 6
let inl_amplitude = vector(5)
let inl_amplitude[0] = 0.030
let inl_amplitude[1] = 0.157
let inl_amplitude[2] = 0.305
let inl_amplitude[3] = 0.449
let inl_amplitude[4] = 0.605
source bench/measure/inl.ngs
let gain_mv_per_fc = slope * 1e3
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "inl_pct = $&inl_pct"
.endc
.end
