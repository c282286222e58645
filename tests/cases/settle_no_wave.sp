settling time of a wave that was not saved
* ============================================================================
* settle_no_wave.sp : a missing wave must give no settling time
* ============================================================================
vwave  wave  0  pwl(0 0 1m 2 10m 2)
rload  wave  0  1k

.control
set num_threads = 1
tran 1u 10m 0 1u
let settle_band = 10m
source bench/measure/settle.ngs
let end_v = settle_end
let settle_ms = settle_time * 1e3
echo "end_v = $&end_v"
echo "settle_ms = $&settle_ms"
.endc
.end
