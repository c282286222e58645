worst-case choice with the lesser margin last
* ============================================================================
* worst_last.sp : least and most of two margins, lesser last
* ============================================================================
rload   a  0  1k

.control
set num_threads = 1
op
let worst_of = vector(2)
let worst_of[0] = 61.25
let worst_of[1] = 45.5
source bench/measure/worst.ngs
echo "least = $&worst_least"
echo "most = $&worst_most"
.endc
.end
