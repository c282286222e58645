code bits with VALID held low
* ============================================================================
* code_no_valid.sp : no VALID edge must give no code
* ============================================================================
* VALID never rises, so neither code may be given.

* supply and valid, rising through 0.6 V at 3.001 and 8.001 us
vddd    vddd    0  1.2
vvalid  valid   0  0

* bits: 0xFF, 0xA5 from 3.02 us, 0x00, 0x5A from 8.02 us, 0xFF
vcode7  code7   0  pwl(0 1.2 3.02u 1.2 3.022u 1.2 3.2u 1.2 3.202u 0
+                      8.02u 0 8.022u 0 8.2u 0 8.202u 1.2)
vcode6  code6   0  pwl(0 1.2 3.02u 1.2 3.022u 0 3.2u 0 3.202u 0
+                      8.02u 0 8.022u 1.2 8.2u 1.2 8.202u 1.2)
vcode5  code5   0  pwl(0 1.2 3.02u 1.2 3.022u 1.2 3.2u 1.2 3.202u 0
+                      8.02u 0 8.022u 0 8.2u 0 8.202u 1.2)
vcode4  code4   0  pwl(0 1.2 3.02u 1.2 3.022u 0 3.2u 0 3.202u 0
+                      8.02u 0 8.022u 1.2 8.2u 1.2 8.202u 1.2)
vcode3  code3   0  pwl(0 1.2 3.02u 1.2 3.022u 0 3.2u 0 3.202u 0
+                      8.02u 0 8.022u 1.2 8.2u 1.2 8.202u 1.2)
vcode2  code2   0  pwl(0 1.2 3.02u 1.2 3.022u 1.2 3.2u 1.2 3.202u 0
+                      8.02u 0 8.022u 0 8.2u 0 8.202u 1.2)
vcode1  code1   0  pwl(0 1.2 3.02u 1.2 3.022u 0 3.2u 0 3.202u 0
+                      8.02u 0 8.022u 1.2 8.2u 1.2 8.202u 1.2)
vcode0  code0   0  pwl(0 1.2 3.02u 1.2 3.022u 1.2 3.2u 1.2 3.202u 0
+                      8.02u 0 8.022u 0 8.2u 0 8.202u 1.2)

.control
set num_threads = 1
tran 1n 10u
let code_half = v(vddd)[0] / 2

* first VALID, hit at 1 us
let code_hit = 1u
set code_edge = 1
set code_valid = t_valid_a
set code_bit = bit_a
source bench/measure/code.ngs
let code_first = code_value
let latency_first_us = code_latency_us

* second VALID, hit at 5.5 us
let code_hit = 5.5u
set code_edge = 2
set code_valid = t_valid_b
set code_bit = bit_b
source bench/measure/code.ngs
let code_second = code_value
let latency_second_us = code_latency_us
echo "code_first = $&code_first"
echo "latency_first_us = $&latency_first_us"
echo "code_second = $&code_second"
echo "latency_second_us = $&latency_second_us"
.endc
.end
