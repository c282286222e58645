Crossings of the specified ranges
=================================

1 Crossings
-----------

The three corners of the specification move the transistors, the supplies,
the temperature and the passives together, so a block is never seen with
slow transistors when hot or with typical transistors and slow passives. A
crossing sets one range to the end that the corners do not pair it with.
Each block's shortest bench is run once at each crossing, outside CI, and
its rows are judged at that corner against the limits of the
specification.

The crossings are listed in the table below. VDDD is the 1.2 V logic
supply. The diode models follow the transistors (typical at sf), and the
last crossing keeps typical HBT models.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDDA
     - VDDD
     - Temperature
     - Resistors, capacitors, HBT
     - Benches
   * - ss_3v0_70c
     - ss
     - 3.0 V
     - 1.08 V
     - 70 C
     - slow (wcs)
     - block benches, startup, linearity, spread
   * - ff_3v0_70c
     - ff
     - 3.0 V
     - 1.08 V
     - 70 C
     - fast (bcs)
     - block benches, startup, linearity, spread
   * - sf_3v6_m20c
     - sf
     - 3.6 V
     - 1.08 V
     - -20 C
     - typical
     - threshold, block benches
   * - tt_3v3_27c_wcs
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - slow (wcs)
     - block benches, startup, linearity, spread
   * - tt_3v3_27c_bcs
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - fast (bcs)
     - block benches, startup, linearity, spread
   * - ff_3v6_m20c_wcs
     - ff
     - 3.6 V
     - 1.32 V
     - -20 C
     - slow resistors and capacitors, typical HBT
     - startup, block benches

The block benches are loop_csa (CSA), loop_shaper and shaper
(transconductor and shaper), loop_hold and hold (peak hold), comparator,
level_up, loop_ramp and ramp (ramp and bias), and baseline_dac. The bias
cell is contained in the ramp and loop_ramp benches and in every bench of
the front end. The sf crossing is the case of design review finding DR-08
(Design review, finding DR-08): the level shifter's own bench and the
threshold bench, the shortest whole-channel bench that contains the level
shifter and the conversion control, are run there. The spread bench, the
short chain from the charge to the untrimmed code, runs once without its
mismatch samples at the four crossings of slow or fast passives, for
design review finding DR-49 (the reset gap against the ramp's code). The
channel, power, trimmed and flow benches are not run at the crossings.
The noise bench is not part of ``make crossings``, and its ENC at the
crossings is given in section 2.

Every bench simulates the CSA core from its extracted layout and the other
blocks from their schematics, as in the sign-off.

2 Results
---------

Every row of the benches of ``make crossings`` was met at every crossing
where its bench ran, and every run gave its figures, the start-up bench at
ff_3v6_m20c_wcs included (section 4). The ENC row of the noise bench
fails at 70 C with a 3.0 V supply and VDDD at 1.08 V for tt, ss and ff
transistors, each with the passives of its own corner.
At the sf crossing of DR-08 the level shifter rises in 1.19 ns and falls in
3.06 ns into 300 fF, and the whole channel stays quiet at 0.08 fC and
starts a conversion at 0.15 fC. The smallest margins are the peak hold
loop's phase margin (47.7 deg against 45 deg at ff_3v0_70c), the
comparator's delay (44.4 ns against at most 50 ns at ss_3v0_70c, and
32.7 ns against at least 30 ns at ff_3v6_m20c_wcs), the VRST buffer's
output resistance (13.5 kOhm against 15 kOhm at ss_3v0_70c) and the hold
settling (0.443 us against 0.5 us at ss_3v0_70c).

The table below gives each row's figure at each crossing, with the row's
limit. "not run" marks a bench that is not run at that crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_3v0_70c
     - ff_3v0_70c
     - tt_3v3_27c_wcs
     - tt_3v3_27c_bcs
     - sf_3v6_m20c
     - ff_3v6_m20c_wcs
   * - threshold_quiet
     - max 0
     - not run
     - not run
     - not run
     - not run
     - 0
     - not run
   * - threshold_fires
     - min 1
     - not run
     - not run
     - not run
     - not run
     - 1
     - not run
   * - startup_offset
     - min -10, max 10 mV
     - -0.0126
     - 0.00894
     - -0.0667
     - -0.108
     - not run
     - -0.166
   * - startup_stalled_offset
     - min -10, max 10 mV
     - -0.0126
     - 0.00895
     - -0.0668
     - -0.108
     - not run
     - -0.166
   * - startup_drift
     - min -0.1, max 0.1 mV
     - -4.29e-06
     - -9.37e-06
     - -0.000133
     - -1.53e-05
     - not run
     - 6.76e-05
   * - startup_stalled_drift
     - min -0.1, max 0.1 mV
     - -3.45e-06
     - -1.9e-06
     - -0.000175
     - -0.00013
     - not run
     - 5.52e-05
   * - startup_csa_settle
     - max 2 ms
     - 0.682
     - 0.752
     - 0.765
     - 0.717
     - not run
     - 0.933
   * - startup_stalled_csa_settle
     - max 2 ms
     - 0.647
     - 0.728
     - 0.737
     - 0.696
     - not run
     - 0.91
   * - startup_shaper_settle
     - max 20 ms
     - 11.5
     - 8.16
     - 10
     - 8.2
     - not run
     - 8.41
   * - startup_stalled_shaper_settle
     - max 20 ms
     - 11.5
     - 8.2
     - 10.1
     - 8.24
     - not run
     - 8.45
   * - inl
     - max 1 % FS
     - 0.147
     - 0.265
     - 0.212
     - 0.366
     - not run
     - not run
   * - stability_csa
     - min 60 deg
     - 85.4
     - 85
     - 85.3
     - 85
     - 85.1
     - 85.2
   * - csa_loop_gain
     - min 100
     - 481
     - 349
     - 510
     - 405
     - 464
     - 512
   * - stability_shaper
     - min 45 deg
     - 85.7
     - 84.1
     - 85.8
     - 84.3
     - 85.3
     - 85.7
   * - shaper_baseline_shift
     - max 0.5 codes
     - -0.131
     - 0.00788
     - -0.105
     - 0.0661
     - 0.0513
     - -0.0674
   * - stability_hold
     - min 45 deg
     - 52.7
     - 47.7
     - 51.9
     - 48.7
     - 50.8
     - 50.9
   * - hold_offset
     - max 5 mV
     - 2.25
     - 2.1
     - 2.06
     - 1.82
     - 1.73
     - 1.9
   * - hold_step
     - max 2 mV
     - 0.376
     - 0.389
     - 0.333
     - 0.342
     - 0.303
     - 0.302
   * - hold_droop
     - max 0.3 mV/us
     - 0.0002
     - 0.0019
     - 0
     - 0.0001
     - 0.0001
     - 0.0001
   * - hold_settle
     - max 0.5 us
     - 0.443
     - 0.347
     - 0.414
     - 0.346
     - 0.373
     - 0.383
   * - comparator_delay_slow
     - max 50 ns
     - 44.4
     - 41.6
     - 38.4
     - 40.4
     - 35.6
     - 32.7
   * - comparator_delay_fast
     - min 30 ns
     - 44.4
     - 41.6
     - 38.4
     - 40.4
     - 35.6
     - 32.7
   * - level_up_rise
     - max 10 ns
     - 1.59
     - 1.13
     - 1.09
     - 1.09
     - 1.19
     - 0.78
   * - level_up_fall
     - max 10 ns
     - 4.69
     - 3.89
     - 3.38
     - 3.38
     - 3.06
     - 2.5
   * - level_up_static
     - max 3 uA
     - 4.45e-06
     - 0.000101
     - 2.09e-06
     - 2.09e-06
     - 2.87e-06
     - 1.31e-05
   * - stability_ramp
     - min 45 deg
     - 77.6
     - 75.6
     - 77.1
     - 75.5
     - 75.7
     - 76.3
   * - vrst_buffer_resistance
     - max 15 kOhm
     - 13.5
     - 12.9
     - 11.9
     - 11.9
     - 10.5
     - 10.4
   * - ramp_reset_settling
     - max 1 mV
     - 0.0754
     - 0.0454
     - 0.022
     - 0.0456
     - 0.0372
     - 0.0276
   * - ramp_linearity
     - max 0.2 % FS
     - 0.00291
     - 0.0037
     - 0.00377
     - 0.00429
     - 0.00532
     - 0.00494
   * - ramp_slope_step
     - min 1.38, max 1.62 %
     - 1.5
     - 1.5
     - 1.5
     - 1.5
     - 1.5
     - 1.5
   * - baseline_dac_dnl
     - max 0.5 LSB
     - 3.81e-05
     - 3.13e-05
     - 2.19e-05
     - 2.19e-05
     - 1.61e-05
     - 1.43e-05

The spread bench has no row at a crossing, since its rows are mismatch
sigmas at the typical corner. Its untrimmed gain and pedestal, in the table
below, stay inside the ranges that SLOPE and BL reach with two steps to
spare (32.76 to 38.70 codes/fC and 1.5 to 15 codes).

.. list-table::
   :header-rows: 1

   * - Spread bench figure
     - ss_3v0_70c
     - ff_3v0_70c
     - tt_3v3_27c_wcs
     - tt_3v3_27c_bcs
     - sf_3v6_m20c
     - ff_3v6_m20c_wcs
   * - untrimmed_gain
     - 36.489
     - 33.881
     - 36.996
     - 34.439
     - not run
     - not run
   * - untrimmed_pedestal
     - 9.7483
     - 7.7978
     - 8.7058
     - 7.0245
     - not run
     - not run

The table below gives the wall time of each run in seconds, with eight
runs at a time on the 8 hardware threads of this machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_3v0_70c
     - ff_3v0_70c
     - tt_3v3_27c_wcs
     - tt_3v3_27c_bcs
     - sf_3v6_m20c
     - ff_3v6_m20c_wcs
   * - threshold
     - -
     - -
     - -
     - -
     - 223
     - -
   * - startup
     - 58
     - 57
     - 56
     - 56
     - -
     - 69
   * - linearity
     - 53
     - 54
     - 53
     - 53
     - -
     - -
   * - spread
     - 90
     - 94
     - 97
     - 100
     - -
     - -
   * - loop_csa
     - 10
     - 9
     - 9
     - 11
     - 14
     - 11
   * - loop_shaper
     - 9
     - 10
     - 10
     - 12
     - 16
     - 11
   * - shaper
     - 41
     - 41
     - 43
     - 44
     - 48
     - 43
   * - loop_hold
     - 23
     - 24
     - 25
     - 30
     - 34
     - 29
   * - hold
     - 5
     - 5
     - 5
     - 4
     - 5
     - 5
   * - comparator
     - 3
     - 2
     - 3
     - 2
     - 2
     - 3
   * - level_up
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - loop_ramp
     - 5
     - 5
     - 5
     - 5
     - 6
     - 4
   * - ramp
     - 7
     - 7
     - 7
     - 7
     - 8
     - 7
   * - baseline_dac
     - 2
     - 1
     - 2
     - 2
     - 2
     - 1

3 Run
-----

The results above are from ``make crossings`` on commit 681d355, with eight
runs at a time (JOBS=8), on 2026-12-24. The target builds the netlists, the
layout and the RTL, then runs scripts/crossings.sh, which runs each bench at
its crossing with ``signoff sim`` on the crossing configuration
(signoff/crossings.toml), keeps going after a failed run, prints every run's
rows, exits non-zero when a run gives no figures, and writes the tables of
section 2 with scripts/crossings_table.py. The 74 runs took 1809 s of wall
time in all.

::

    JOBS=8 make crossings

An earlier round of the same runs, on copies of commits 6401dc9 and 9c77278
with the schematic CSA and before the start-up fix of section 4, gave the
same verdicts except for the start-up bench at ff_3v6_m20c_wcs, which
stopped.

4 Start-up bench at ff_3v6_m20c_wcs
-----------------------------------

4.1 Failure
~~~~~~~~~~~

The start-up bench stops with "timestep too small" and none of its eight
rows is measured. At commit 6401dc9 it stopped at 0.455 ms with Newton
naming ibias_s, the stalled copy's IBIAS pin, and at commit 9c77278 at
0.487 ms naming ibias, the power-up copy's IBIAS pin.

4.2 Cause
~~~~~~~~~

In the stalled copy the CSA output starts at VDDA and the feedback pulls the
input up to about 3.0 V, so the input device's current falls and the folded
node of the amplifier runs down slowly. At about 0.47 ms the amplifier
starts to recover and that node falls by 1.8 V in about 10 us, before the
output leaves VDDA. With the bench's 20 us
step limit a step lands across the start of this edge, is rejected, and is
cut down to 2.5e-17 s without Newton converging. The named node carries only
the ideal reference current and the gates of the bias cell's input mirror,
and it stays at 0.875 V throughout, so the name does not point at the event.

The circuit does not cause the stop. When the deck gets past the edge, the
release is monotonic without ringing, and the CSA settles in 0.89 ms and the
shaper in 8.5 ms, inside their limits of 2 ms and 20 ms. The stop moves in
time and changes its named node with the step history, as the table below
shows. Each entry is a rerun at commit 6401dc9 with one change, in a copy
of the run folder, except the 5 us limit at ss_3v0_m20c, which was run by
``signoff sim`` on an export of that commit with the bench changed.

.. list-table::
   :header-rows: 1

   * - Change to the deck
     - Result
   * - none (20 us step limit, gear)
     - stops at 0.455 ms, ibias_s
   * - Newton iteration limit per step 100 in place of 10 (itl4)
     - stops at 0.455 ms, ibias_s
   * - 1 pF MIM capacitor on the bias cell's IREF diode
     - stops at 0.453 ms, ibias_s
   * - trapezoidal integration in place of gear
     - passes the release, stops at 8.19 ms, ibias
   * - 10 us step limit
     - passes the release, stops at 8.21 ms, ishape
   * - 5 us step limit
     - completes with every row met, 106 s, but the same bench at the
       corner ss_3v0_m20c then stops at 9.96 ms, ishape
   * - truncation tolerance 1 in place of 7 (trtol)
     - completes with every row met, 71 s

The later stops fall where the baseline holder comes into regulation, the
point at which the start-up bench stopped before the ISHAPE bypass (Design
notes, section Charge amplifier, entry Feedback MOS of several units). A
fixed step limit only moves the step pattern, so a limit that clears one
corner can stop another. With a tighter truncation tolerance the step
control shortens the step ahead of both edges, and the bench completed at
every corner tried.

4.3 Fix
~~~~~~~

The start-up bench now carries ``.options trtol=1``, with a comment giving
the reason. The option tightens the time-step control of the transient
alone. It changes no device, stimulus, step limit or limit of the
specification, and the 20 us step limit stays. It was checked with the
circuit of commit 9c77278 by ``signoff sim`` on an export of that commit
with the bench changed, at the three corners of the specification and at
the five crossings where the bench runs. Every row was met, as the table
below gives. At the four crossings where the bench also completed without
the option, the settling times moved by at most 0.017 ms, the offsets and
drifts by at most 0.0002 mV, and the wall time rose from 36 to 45 s to 49
to 51 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, power-up and stalled (mV)
     - CSA settling (ms)
     - Shaper settling (ms)
     - Largest drift (mV)
     - Wall time (s)
   * - tt_3v3_27c
     - -0.089 and -0.089
     - 0.72 and 0.70
     - 9.12 and 9.16
     - 1.2e-04
     - 50
   * - ss_3v0_m20c
     - -0.233 and -0.233
     - 0.74 and 0.71
     - 10.15 and 10.19
     - 1.4e-04
     - 63
   * - ff_3v6_70c
     - -0.044 and -0.044
     - 0.73 and 0.71
     - 7.71 and 7.77
     - 1.2e-05
     - 51
   * - ss_3v0_70c
     - -0.013 and -0.013
     - 0.67 and 0.63
     - 11.45 and 11.49
     - 1.2e-04
     - 50
   * - ff_3v0_70c
     - 0.009 and 0.009
     - 0.73 and 0.70
     - 8.16 and 8.20
     - 5.4e-05
     - 49
   * - tt_3v3_27c_wcs
     - -0.067 and -0.067
     - 0.75 and 0.72
     - 10.04 and 10.08
     - 6.1e-05
     - 51
   * - tt_3v3_27c_bcs
     - -0.108 and -0.108
     - 0.70 and 0.68
     - 8.20 and 8.24
     - 8.8e-05
     - 51
   * - ff_3v6_m20c_wcs
     - -0.166 and -0.166
     - 0.91 and 0.89
     - 8.41 and 8.45
     - 6.2e-05
     - 60

With the extracted CSA core (commit 681d355) the bench completes at
ff_3v6_m20c_wcs with every row met (section 2), and the sign-off run of the
same tree meets the start-up rows at the three corners of the
specification.
