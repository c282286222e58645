Mismatch spread before trim
===========================

1 Method
--------

The spread bench (bench/spread.sp) is a chain transient of the CSA, shaper,
baseline DAC, peak hold, ramp, comparator, bias and level shifters, driven by
the control's sequence from sources: a forced conversion, then 1 fC and 5 fC,
at BL = 16 and SLOPE = 8. WAIT is cut to 100 cycles and each RUN to what its
charge needs, so one run takes about 110 s of CPU at tt. The untrimmed
pedestal is the forced conversion's crossing in fractional codes, and the
untrimmed gain is the difference of the 5 fC and 1 fC crossings over 4 fC.
The bench also prints the tracked baseline against VBL (baseline), VRST
against VBL, the held amplitudes at 1 and 5 fC and the ramp slope, which
split the spread between the shaper, the holder and peak hold, the reset
level and the ramp.

The thirty fixed-seed samples at tt_3v3_27c are run outside CI by

::

    make spread

which runs ``signoff sim signoff/nyapeakslope.toml spread --corner
tt_3v3_27c --samples 30`` and prints each sample, the mean and the sigma
with scripts/spread_table.py. CI runs the first six of the same samples for
the rows spread_gain_sigma and spread_pedestal_sigma.

2 Before the matching changes
-----------------------------

The table below gives the mean and sigma over the thirty samples of the
design at commit 645b258 (the run was made by the command above on
2026-12-23, with the netlists of that commit). No sample gave an empty
forced conversion in this run, though the lowest pedestal is 3.1 codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Target sigma
   * - Untrimmed pedestal
     - 10.81 codes
     - 4.42 codes
     - 1.5 codes
   * - Untrimmed gain
     - 35.80 codes/fC
     - 7.37%
     - 1.25%
   * - Tracked baseline against VBL
     - -0.77 mV
     - 11.97 mV
     -
   * - VRST against VBL
     - -20.82 mV
     - 2.08 mV
     -
   * - Held amplitude at 1 fC
     - 98.97 mV
     - 3.79 mV
     -
   * - Held amplitude at 5 fC
     - 492.5 mV
     - 30.1 mV
     -
   * - Ramp slope
     - 137.9 mV/us
     - 0.86 mV/us
     -

The gain spread comes from the shaper's transfer (6.1% at 5 fC and 3.8% at
1 fC in the held amplitude) and hardly at all from the ramp (0.6%). The
pedestal spread follows the tracked baseline, whose 12 mV of sigma is
4.3 codes, so it comes from the holder and the peak hold's offset, with the
comparator's offset on top.
