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

3 Split by device
-----------------

Each device's share was measured without mismatch, as the move of the
figure for a 1 mV source in series with that device's gate (at tt, in the
DC solve of the chain for the holder and in the hold and comparator benches
for the others), scaled by the device's threshold sigma from the kit's
matching (4.5 mV um for sg13_hv_pmos and 7.0 mV um for sg13_hv_nmos, over
the square root of the gate area). The table below gives the pedestal's
largest terms, in mV at the held node (one code is 2.78 mV), before and
after the changes of section 4.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Before
     - After
   * - Holder
     - 1/10 mirror devices of 2 um2 (H7, H11, H12, H14)
     - 5.2, 5.2, 5.2, 2.9 mV
     - 0.31 to 0.47 mV
   * - Holder, trim mirrors and baseline DAC
     - all
     - 10.3 mV
     - 1.29 mV
   * - Peak hold
     - load pair M7, M8
     - 4.45 mV each
     - 0.89 mV each
   * - Peak hold
     - input pair M5, M6
     - 1.42 mV each
     - 1.42 mV each
   * - Peak hold
     - all
     - 6.6 mV
     - 2.38 mV
   * - Comparator
     - load mirror M7, M8 (before), second pair and mirror (after)
     - 4.5 mV each
     - 0.42 and 0.31 mV each
   * - Comparator
     - all, referred to its input
     - 6.6 mV
     - 2.2 mV
   * - VRST buffer
     - input pair MP4, MP5 and mirror MN7, MN8
     - 1.56 mV
     - not measured after the pair grew to 96 um2
