Design review
=============

The plan of the channel was reviewed before design work, and again after
each change of the conversion control. Each finding below held for the plan,
the plan was changed for it, and no limit of the specification was eased.
The last column names the bench or run that covers the finding, or the key
in signoff/pending under which it waits for the part that will cover it.

The table below lists each finding with its failing case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-01
     - The counter stopped on the synchronised comparator, so every code
       carried two cycles and the comparator delay. The ladder threshold
       rose to 0.41 fC at ss, and a forced conversion at ss read 0 or 255.
     - serious
     - Counter preset cancels the synchroniser, comparator delay budgeted at
       40 ns with under 20 ns of spread, RESET ends only on CMP seen high,
       RUN ends on the first fall.
     - channel (code_force at every corner); threshold (rows
       threshold_quiet and threshold_fires at every corner)
   * - DR-02
     - A ladder threshold scales with rppd while the code scales with
       cap_cmim, so it moved by a factor of 7 over corners.
     - serious
     - The ramp finds its own idle level from the baseline that the
       comparator sees.
     - channel (threshold_codes); a run over two refreshes under
       review_tests
   * - DR-03
     - With a peak-hold offset of +14 mV the old REARM waited forever on
       CMP, and FORCE was never served.
     - serious
     - Time-outs everywhere, FORCE latched until served, hits masked while
       FORCE is pending.
     - channel (busy_fall_us, force_busy_fall_us)
   * - DR-04
     - 100 pA of leakage through the DC-coupled pole-zero network raised the
       baseline 6.6 codes, above the threshold.
     - serious
     - A slow baseline holder servoes the shaper output to VBL.
     - channel at 0 and 100 pA (rows function_typical and function);
       holder loop in loop_shaper
   * - DR-05
     - Resetting the ramp onto a 100 kOhm ladder tap could not settle in
       RESET and disturbed VBL by up to 1.4 pC.
     - serious
     - VRST is buffered below 15 kOhm, VBL sits on an unswitched decoupled
       tap, and the ramp current is steered to a dummy when stopped.
     - ramp (vrst_settle_mv, vbl_disturb_mv); buffer loop in loop_ramp
   * - DR-06
     - Integer codes and 1.25% SLOPE steps could not trim the gain to 1.5%,
       and the model row let 1.85% of gain difference through.
     - serious
     - The model takes its transfer from block benches and uses real-valued
       crossing times, SLOPE steps are 1.2%, and silicon averages 64
       conversions.
     - trimmed (model against transistors), under model and trim
   * - DR-07
     - A nominal INJ step follows the absolute cap_cmim, while the code
       follows Cr/Cf, and the gain budget missed the CSA loop gain and the
       ramp mirror.
     - serious
     - Benches inject exact charge at IN from the detector model, and the
       gain budget is held as ratios to ±7% before trim.
     - trimmed (untrimmed gain at every corner and sample), under trim
   * - DR-08
     - A cross-coupled shifter with HV NMOS driven from 1.08 V does not
       flip at mos_sf and -20 C against 3.6 V.
     - serious
     - Contention-free level_up, no bias pin.
     - level_up at every corner (rows level_up_rise and level_up_fall);
       mos_sf crossing under crossings
   * - DR-09
     - Six mismatch samples of four whole-channel conversions would not fit
       in CI.
     - serious
     - One transient per trimmed case with all events back to back, and a
       CPU table of every bench.
     - trimmed (in CI at every corner and in six samples), CPU table in the
       README
   * - DR-10
     - In d_cosim the control draws nothing from VDDD.
     - serious
     - The power bench adds the synthesised control at transistor level.
     - power bench (row power)
   * - DR-11
     - The HV PMOS input adds about 7.5 pF, so the input node is near
       17.5 pF.
     - minor
     - The noise table is rebuilt at each corner from the operating point.
     - noise at every corner
   * - DR-12
     - One shaper stage of gain 18.5 would swing 2.5 V at full scale.
     - minor
     - No stage above x5 and no node over 0.8 V at full scale.
     - shaper bench
   * - DR-13
     - RST_N went through the synchroniser and reset into IDLE, so a stale
       hold was taken as a hit.
     - minor
     - Asynchronous assertion, synchronous release, and reset leaves
       through SETTLE.
     - logic bench reset test (row logic_reset)
   * - DR-14
     - The WAIT count rested on an unmeasured slowest peak.
     - minor
     - WAIT is set from the slowest peak measured at ss, plus 0.5 us.
     - linearity (peak times) at ss
   * - DR-15
     - A 1 fC hit during a search parks the ramp on the pulse near 109 mV,
       so the threshold becomes about 1.1 fC until the next refresh. The
       tail of a large pulse does the same after a conversion.
     - serious
     - Searches are averaged and a set whose spread exceeds 8 counts, or
       that timed out in RUN, is searched again. After a conversion the
       ramp is parked by count.
     - logic bench with sixteen searches (row logic_bench); the
       transistor case under review_tests
   * - DR-16
     - One search froze one sample of baseline noise into the threshold, so
       in about 2% of refreshes noise fires every 40 us or so.
     - serious
     - Sixteen searches are averaged.
     - model with seeded noise, under model
   * - DR-17
     - The BL search read each code before the holder had settled and chose
       BL = 0 from a pedestal of 8, which settled to 0 later.
     - serious
     - The holder time constant is measured per corner and modelled as a
       lag, and the control settles after every BL or SLOPE change.
     - shaper (tau_holder_us at every corner, from which SETTLE_CYCLES is
       set); model procedure from BL = 16 under trim
   * - DR-18
     - FORCE during a 6 fC conversion was served from REARM before the hold
       had tracked down, reading over 100 codes instead of the pedestal.
     - serious
     - FORCE is latched in every state and starts a conversion only from
       IDLE.
     - logic bench (row logic_bench); the transistor case under
       review_tests
   * - DR-19
     - At BL = 0 about half of the chips see no CMP rise in RESET, and the
       time-out had no defined result.
     - serious
     - The time-out latches CODE = 0 with VALID. A real code is never 0,
       and a search whose RESET times out counts 0.
     - logic bench at BL = 0 with the baseline below VRST (row
       logic_bench)
   * - DR-20
     - PARK waited for CMP, so with the baseline below VRST the channel
       never reached IDLE.
     - serious
     - PARK resets for exactly 16 cycles and runs N_T half cycles whatever
       CMP does.
     - logic bench (row logic_bench)
   * - DR-21
     - The threshold spread (delay, synchroniser, whole-cycle park, drift,
       start and stop delays) was wider than the window between 0.08 and
       0.15 fC.
     - serious
     - Half-cycle park with a fractional average, OFFSET centring, bounded
       delay spread and drift, measured start and stop delays.
     - channel (threshold_codes), threshold bench, ramp (start_delay_ns,
       stop_delay_ns)
   * - DR-22
     - Search and a 1 ms refresh made every channel deck open with 10.8 us
       of search, and a two-refresh run 2 ms of transistors.
     - serious
     - Transistor decks use two searches, no settle and a 40 us refresh.
     - CPU table in the README
   * - DR-23
     - A FORCE raised during a search left VALID showing the previous code
       for about 11 us.
     - moderate
     - BUSY is high while FORCE is pending and VALID clears when FORCE is
       latched.
     - logic bench (row logic_bench)
   * - DR-24
     - With a 1 ms holder a 6 fC pulse moved the baseline 1.1 codes for a
       millisecond, and a SLOPE change moved the parked level.
     - moderate
     - The holder is frozen while PEAK is high, and BL or SLOPE changes go
       through SETTLE and a new search.
     - shaper (row shaper_baseline_shift); SLOPE change in the logic
       bench (row logic_bench)
   * - DR-25
     - The synthesised control at transistor level takes over an hour for a
       20 us window.
     - serious
     - The power bench runs the channel with d_cosim and the control alone
       at transistor level for short idle and counting windows, weighted by
       the cycles of the first run.
     - power bench (row power)
   * - DR-26
     - A slew-limited low-pass after a decaying CR compresses large peaks by
       about 18% at full scale.
     - serious
     - The slewing stages must not lose signal while they slew, and the
       balance is checked at every corner.
     - linearity (inl_pct with peak times) at every corner
