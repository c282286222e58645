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
     - With a peak-hold offset of +14 mV the state that found the idle
       level after each conversion waited forever on CMP, and FORCE was
       never served.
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
       level_up and threshold at the mos_sf crossing (Crossings of the
       specified ranges, section 2)
   * - DR-09
     - Six mismatch samples of four whole-channel conversions would not fit
       in CI.
     - serious
     - One transient per trimmed case with all events back to back, the
       drawn core's fingers merged in its extraction, and a CPU table of
       every bench.
     - trimmed (in CI at every corner and in six samples), CPU table in the
       README from the whole CI run on the extracted core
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
     - FORCE during a 6 fC conversion was served from the state that found
       the idle level, before the hold had tracked down, reading over 100
       codes instead of the pedestal.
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
   * - DR-27
     - The feedback MOS carries the leakage at about 8 mV, so the pole-zero
       copies' cancellation hangs on millivolts, and the untrimmed gain
       spread 33.2 to 40.5 codes/fC over six samples.
     - serious
     - The copies' source level tracks the CSA input by design, and the
       feedback MOS, its copies and the devices that set their level are
       sized for matching.
     - spread (row spread_gain_sigma, six samples in CI, thirty by make
       spread); trimmed (untrimmed_gain at every corner and sample)
   * - DR-28
     - The holder's 1:10 mirrors at 0.35 to 3 nA, the peak hold's load pair
       and the comparator's input spread the pedestal over 11 to 17 codes,
       and the reset level put the nominal at 12 to 14 codes.
     - serious
     - Every device whose mismatch reaches the baseline or the held value
       is sized for it, and the reset level centres the nominal at 8 with
       the comparator delay and holder offset counted.
     - spread (row spread_pedestal_sigma); trimmed (untrimmed_pedestal at
       every corner and sample)
   * - DR-29
     - The transconductors' 0.4/4 um output devices lead the noise listing
       and add to the gain spread.
     - serious
     - Long output devices with rescaled diodes.
     - noise at every corner (row enc, open); spread
   * - DR-30
     - The shaper barely slews, and no bench compares the held peak with a
       sample at a fixed delay.
     - serious
     - A bench of held peak against a fixed-delay sample, also at lower
       ISHAPE.
     - not built yet, under datasheet
   * - DR-31
     - The logic bench passed 17 of 27 single-edit copies of the control.
     - serious
     - Exact codes and counts, and the missing cases.
     - not built yet, under logic
   * - DR-32
     - A 0.08 to 0.24 fC hit in a refresh search raises the park by 1 to
       1.5 codes for a whole refresh period.
     - serious
     - A robust estimate of the searches.
     - not built yet, under logic
   * - DR-33
     - The power row leaves out the routed clock tree, about 0.27 mW.
     - serious
     - The power bench's control run uses the routed netlist.
     - not built yet, under logic
   * - DR-34
     - VALID rises for a hit's code while a FORCE is pending.
     - moderate
     - VALID stays low in LATCH while FORCE is pending.
     - not built yet, under trim
   * - DR-35
     - The reset test samples with the clock running, and the bridges
       drive an unknown as 0 V.
     - moderate
     - Reset with the clock stopped, unknowns checked on every edge.
     - not built yet, under logic
   * - DR-36
     - A whole sign-off run took about six CPU hours, past CI's limit on a
       machine with 2 cores.
     - serious
     - The trimmed bench is a chain driven by the control's sequence, and
       the whole-channel decks use trap at a tolerance of 1e-3.
     - CPU table in the README, from a whole CI run
   * - DR-37
     - The main job runs two cases and shows nothing a user can look at.
     - minor
     - One case, a verdict and a waveform plot.
     - not built yet, under datasheet
   * - DR-38
     - The noise and linearity benches forced 10 uA into the ramp's bias
       output with no ramp to take it.
     - minor
     - The benches load that line with the ramp's input diode.
     - noise, linearity and startup
   * - DR-39
     - The flow's slack was read after global routing.
     - minor
     - Run to the finish step and read the routed design.
     - not built yet, under logic
   * - DR-40
     - After a 14 fC overload the held node undershoots 335 mV and the park
       leaves the threshold at 2.66 codes.
     - serious
     - Park only once the held node is back, or limit the return.
     - not built yet, under logic
   * - DR-41
     - A 2% SLOPE step with the nominal between codes used up the gain row.
     - serious
     - SLOPE's nominal on code 8 and a step of at most 1.6%, with the
       spread brought down to fit.
     - ramp (row ramp_slope_step at 1.5%); trimmed (untrimmed gain inside
       the SLOPE range at every corner and sample); the trim itself under
       trim
   * - DR-42
     - Two equal search counts keep half a code of quantisation, and a
       median keeps it too.
     - serious
     - Mean of the counts near the lower median, half-cycle release.
     - not built yet, under logic
   * - DR-43
     - The trimmed chain had no baseline DAC and cut RUN short.
     - moderate
     - The chain holds the DAC with BL and SLOPE through level shifters,
       every RUN lasts the full count, and integer codes are printed.
     - trimmed (code_force to code_5fc beside the fractional figures); the
       model's part under trim
   * - DR-44
     - 150 CPU minutes did not hold the runs that the plan asks for.
     - serious
     - An allotment per bench summing to 160 minutes within 180, and
       whole-channel decks twice as fast.
     - CPU table in the README, from a whole CI run
   * - DR-45
     - PEAK stays high through LATCH, so a wait on LATCH's exit expires
       with the node still held.
     - moderate
     - LATCH drops PEAK at once and PARK waits RETURN cycles.
     - not built yet, under logic
   * - DR-46
     - The hold loop bench left out the front end's 10 fF on the held net,
       which took the margin at ff to 45.71 deg.
     - serious
     - Every loop bench carries the channel's loads, and 150 fF across each
       load degeneration resistor restores the hold loop's margin.
     - loop_hold (row stability_hold, 47.75 deg at ff with the loads);
       loop_csa, loop_shaper and loop_ramp with the channel's loads; the
       crossings (Crossings of the specified ranges, section 2)
   * - DR-47
     - One feedback MOS against eight copies kept its own 4% of current spread
       in the pole-zero ratio.
     - serious
     - The feedback MOS is two 0.5/40 um units in parallel and the copies are
       sixteen of the same unit, so conductance, Rf and the replica ratio
       stay and no unit has a middle node.
     - the one-device split (scripts/gate_split.py, doc/mismatch.rst
       section 8) and make spread, recorded in doc/mismatch.rst
   * - DR-48
     - The transconductors' output ratios rest on threshold against length and
       move with the corner.
     - moderate
     - Each output built from its own diode's units.
     - not done, under the ENC's next attempt (nyapeakslope:spec:enc)
   * - DR-49
     - The reset gap tracks the ramp's code only through the corner pairing,
       and the pairing hid the holder's slowest time constant.
     - moderate
     - SETTLE set from the slowest holder time constant over the range, and the
       label beside the PTAT step says what it tracks.
     - shaper, by hand at slow capacitors and 70 C (Design notes, Holder
       slower away from the corner pairing); the
       spread and shaper benches at the crossings (Crossings of the specified
       ranges, section 2)
   * - DR-50
     - The ENC at 10 pF is led by the CSA input device's parasitic terms and
       the shaper's output devices.
     - serious
     - The next ENC attempt aims at those devices, and the layout script takes
       the input device's size from values at its top.
     - the layout script takes the input device's finger width, length,
       fingers per segment and segments from values at its top
       (layout/csa_core.tcl); the ENC's next attempt is not done, under
       nyapeakslope:spec:enc
   * - DR-51
     - SETTLE after reset did not cover the holder's start from empty, and a
       longer SETTLE would have wrapped the 16-bit timer.
     - serious
     - START_CYCLES after reset, timers sized from their parameters, and a
       check at elaboration.
     - logic (a start count of 70000 cycles to the exact cycle); startup (the
       start from empty against the count)
   * - DR-52
     - The CSA input device cannot be resized alone, since the first shaper
       stage's input copies it.
     - serious
     - The input device and its copies change together, with the level of x
       printed against the CSA input.
     - not done, under the ENC's next attempt (nyapeakslope:spec:enc)
   * - DR-53
     - A stack of units with the source-side well on the middle node changes Rf
       by about 9% against the copies at 100 pA.
     - moderate
     - No stack: every unit is a whole device between the same two nodes,
       its well on the output side as each copy's, so the units and copies
       see the same terminal voltages at any leakage.
     - channel (code_6fc at 0 and 100 pA at every corner, rows function and
       function_typical) and the spread bench at both leakages once
       (doc/mismatch.rst section 8)
   * - DR-54
     - Capacitors across the load degeneration give the peak hold a memory of
       each hold.
     - moderate
     - The smallest bypass that restores the margin (150 fF), with the return
       measured again.
     - hold (overload_undershoot_mv and overload_return_us at every corner)
   * - DR-55
     - The hold loop bench drove its input from 1 kOhm, not the shaper's
       output.
     - moderate
     - loop_hold is driven by the CSA and shaper themselves.
     - loop_hold at every corner and at the crossings (Crossings of the
       specified ranges, section 2)
