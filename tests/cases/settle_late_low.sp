settling time with a late excursion below the end value
* ============================================================================
* settle_late_low.sp : early high start, late low excursion
* ============================================================================
* Starts at 3 V and reaches 1 V at 1 ms, then dips to 0.98 V at 5 ms and is
* back at 1 V at 6 ms. In a 10 mV band it last leaves at 5.5 ms.
vwave  wave  0  pwl(0 3 1m 1 4m 1 5m 0.98 6m 1 10m 1)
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
