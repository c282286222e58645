settling time with a late excursion above the end value
* ============================================================================
* settle_late_high.sp : early low start, late high excursion
* ============================================================================
* Starts at 0 V and reaches 2 V at 1 ms, then rises to 2.04 V at 3 ms and is
* back at 2 V at 4 ms. In a 10 mV band it last leaves at 3.75 ms.
vwave  wave  0  pwl(0 0 1m 2 2m 2 3m 2.04 4m 2 10m 2)
rload  wave  0  1k

.control
set num_threads = 1
tran 1u 10m 0 1u
let settle_wave = v(wave)
let settle_band = 10m
source bench/measure/settle.ngs
let end_v = settle_end
let settle_ms = settle_time * 1e3
echo "end_v = $&end_v"
echo "settle_ms = $&settle_ms"
.endc
.end
