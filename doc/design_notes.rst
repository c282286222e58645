Design notes
============

Each entry is a design failure met while building the channel, with its
cause and its fix. Figures name the bench and corner that showed them.

Charge amplifier
----------------

Low open-loop gain
   The first folded cascode had an A0 of about 3800. Cascodes were added on
   the input device and on the folding current sink.

Stuck at VDDA
   A wrong cascode bias allowed a second operating point with the output at
   VDDA. The bias was resized.

Extra feedback capacitance
   The well of the feedback MOS sat on the input and added about 5 fF to
   Cf. The well was moved to the output side.

Noise of the bias lines
   The noise bench gave an ENC of 1063 e at tt, four times the limit. The
   CSA output noise was about 4.7 uV/rtHz at 100 kHz, 13 nV/rtHz at the
   input instead of about 1 nV/rtHz for the input device. The folding sink
   mirrored the 10 uA reference 46 to 57 times from an undegenerated diode,
   so the diode's channel noise reached the folding node that much larger.
   With ideal 1 uF capacitors on the CSA's bias lines in a trial run the
   ENC fell from 1100 e to 299 e at tt, while the same on the shaper's bias
   lines changed nothing. The folding sink now has 1.5 kOhm of degeneration
   (its mirror diodes share a matching 23 kOhm), and the ibias and input
   cascode lines are filtered by NMOS and PMOS resistors in triode into 19
   and 8 pF of cap_cmim, about 15 us each. The ENC is 285 e at tt, 278 e at
   ss and 295 e at ff (noise bench).

Filter with long resistors would not solve
   Long rppd level shifts and single 100 to 200 um pass devices in the
   filters left operating points with the CSA off, because the DC solve
   failed and the fallback transient stopped before the large RC nodes had
   settled. MOS diodes replaced the rppd shifts and each pass device became
   four short links, which solve at every corner but filter less.

Remaining noise (open)
   At tt the input PMOS gives about 139 e and the feedback MOS about 67 e,
   since it runs at about 55% of its saturation current with 8 mV across
   it, 2.6 times the leakage's shot noise. The CSA is about 40% of the
   output noise power, and the rest comes from the shaper's own amplifier
   and transconductor devices, not from its bias lines. By block, in
   quadrature at tt: shaper 209 e, CSA 180 e, peak hold 62 e, leakage
   28 e; the shaper's output stage alone gives 125 e, led by RO3 (66 e),
   the low-pass's O3 (61 e), B1 (54 e) and RO1 (51 e) (noise bench,
   per-device listing, tt).

   First attempt: 1100 e, the bias lines (above). Second attempt: filtered
   bias lines, 285 e at tt, 278 e at ss, 295 e at ff. Third attempt, two
   trial variants of the shaper run outside the configuration: A, 300 fF
   of cap_cmim on the shaper output, gave 256, 248 and 269 e; B, 500 fF on
   the output with the low-pass mirrors at 1/50 into 276 fF, the RO3/RN2
   and O3/N2 sink mirrors at 1/10 with 8 um devices and the tails widened
   from 4.1 to 4.7 um, gave 231, 224 and 245 e with a held-peak INL of
   0.39, 0.31 and 0.23% (noise and linearity benches, tt, ss, ff). Each
   variant made some bench at some corner fall back to the transient
   operating point with the CSA off (see the operating point entry below),
   so neither was kept, and the product stays at the second attempt. The
   row stays open with 285 e as its figure.

Stalled at power-up
   With the supplies ramping from zero the CSA output rose to VDDA before
   its input moved, and only the feedback MOS, about 0.2 nA at that bias,
   lifted IN across the 10 pF strip. The CSA stayed stalled for 78 to
   119 ms (startup bench, first run). A diode-connected PMOS, 0.5/4 um,
   from FB to IN now lifts IN while FB is near VDDA and is off with 8 mV
   across it in use. The CSA settles within 0.49 to 0.56 ms, after power-up
   and after release from the stalled state, at every corner (startup
   bench). The shaper output then takes 8 to 11 ms more, because the
   baseline holder's capacitor starts empty and is charged by about
   0.4 nA, so the channel is ready about 20 ms after power-up.

Clamp capacitance added to Cf
   The first clamp had its well on FB, so its gate capacitance sat between
   IN and FB in parallel with Cf, and the ENC at tt rose from 285 e to
   296 e (noise bench). A short 0.5/0.45 um clamp gave 287 e but leaks
   more; with its well on VDDA the 0.5/4 um clamp's gate capacitance loads
   IN, beside 10 pF, and the ENC is 285 e again (noise bench, tt).

Pole-zero copies and loop gain
   The 16 copies of the feedback MOS in the pole-zero network loaded the
   CSA output, so A0 times beta was 67.9 at ff_3v6_70c against 100 needed.
   Eight copies with Cpz = 8 Cf, and a CR transconductor mirror of 1/200
   instead of 1/100 to keep the CR time constant, give 111 at ff.

Input level against the pole-zero stage
   After the CSA was resized to 410 uA its input sat 19 mV above the first
   shaper stage's virtual ground, so the copies' gate drive no longer
   matched the feedback MOS. The gain fell to 88.8 mV/fC and the shaper INL
   rose to 4.3%. Widening the stage's input PMOS to 43 um brings the two
   within 0.2 mV.

Gain spread from the pole-zero path
   The untrimmed gain spread 7.4% in sigma over thirty samples (spread
   bench, tt). A 1 mV gate step on one device at a time in the chain at
   tt, scaled by the kit's matching, put it on the feedback MOS (3.3%),
   the first shaper stage's current sink S4 (3.1%) and input device S1
   (1.5%), whose current sets the level of x against the CSA input, the
   shaper's and CSA's reference diodes (1.9% and 1.3%), and the
   transconductors' 0.4/4 um output devices (up to 1.8% each). The
   feedback MOS and its eight copies are now 0.5/20 um, behind a 500x
   replica that saturates at 35 pA, so Rf Cf is near 10 us at 100 pA, and
   4 pF on vgf holds it through a pulse. S1 is four fingers of the CSA
   input device at its length and current density, with a cascode at the
   density of the CSA's own, so x tracks the CSA input. The reference
   diodes and the sinks that copy them are stacks of four units, the
   transconductors' outputs are long and narrow 1/100 sources after a 1/2
   first stage, and the second stages run 1/50. With these the gain sigma
   is 1.26% over thirty samples (make spread at tt, commit 77a40c0), and
   the ENC fell to 237, 223 and 258 e at tt, ss and ff (noise bench), the
   shaper's small output devices no longer leading it. The peak came
   later, 1.14 us at tt and 1.27 us at ss (linearity bench), and the INL
   at tt rose from 0.28% to 0.52%.

Feedback MOS of several units
   A single feedback MOS against eight copies keeps its own current spread
   in the pole-zero ratio (DR-47). Four 0.5/20 um units, two pairs in
   series, were tried first. With every unit's well on the output, as the
   copies have it, the noise, loop_csa and spread benches at tt found no
   operating point (Newton ended with the output at ground), although a
   power-up transient reached the right state. Wells on the input side put
   the copies' wells on x, and the noise and shaper benches lost their
   operating point. With every well on VDDA the operating point solved,
   but the start-up bench stopped with "timestep too small" near 9 ms, and
   with the shaper's stall clamp the linearity bench at ss lost its
   operating point. The cause in each case was the stack's middle node, a
   node of picoamperes between two weak-inversion devices. The feedback
   MOS is now two 0.5/40 um units in parallel, and each copy two of the
   same unit (sixteen in all): the same conductance as one 0.5/20 um
   device, four times its gate area, no middle node, and every well on the
   output side as before. The start-up bench at ss then stopped with
   "timestep too small" at 9.95 ms, as the baseline holder came into
   regulation, with Newton naming the ISHAPE node, which had only device
   capacitance; it had passed with either half of the change alone. A
   1 pF bypass on the ISHAPE diode in the shaper, as IBIAS has in the CSA,
   cleared it at every corner.

Shaper
------

Holder offset
   Mirrors whose ratio was set by channel length did not hold their ratio
   in weak inversion, and the holder settled 16 to 22 mV off VBL. The
   mirrors now use equal lengths and matched fingers, and the offset is
   about 4 mV.

Holder mirrors' mismatch
   The holder's output currents came from two 1:10 steps through 2 um2
   devices at 0.35 to 3 nA, and each of the four small devices moved the
   baseline by 5.2 mV of sigma (a 1 mV gate step on one device at a time
   in the DC solve of the chain at tt, scaled by the kit's matching). The
   holder, trim mirrors and baseline DAC gave 10.3 mV (3.7 codes) in all.
   The first mirrors are now 1:1 devices of 200 to 250 um2 at the pair
   current, and each 1/100 output is a stack of ten equal units in series
   against ten in parallel, so the ratio holds in weak inversion and the
   small side has real area. The trim mirrors T1 to T5 are 128 um2. The
   path gives 1.29 mV (0.47 code), and the holder's own offset fell from
   2.9 mV to about -0.1 mV at tt.

Holder time constant rose
   The larger pair and loads lowered the holder's loop gain, and its time
   constant rose to 125, 111 and 134 us at tt, ss and ff (shaper bench).
   A 0.5 um tail in place of 0.4 um gives 108, 97 and 114 us.

Holder offset ruled out for centring
   Centring the pedestal by a PTAT offset in the holder's pair (5:4) put
   the shaper output 9.2, 8.1 and 10.2 mV above VBL at tt, ss and ff,
   which leaves no margin on the start-up offset rows (10 mV). The PTAT
   step went to the reset level instead (bias cell).

Baseline step through the output load
   A BL step pulled the output down 160 mV through the 400 kOhm load. A
   mirrored copy of the trim current is fed back into the output.

Large peaks wrong by a quarter
   The 6 fC peak was first 31% high and then 24% low while the range and
   current of the CR transconductor were adjusted. The slewing CR pushes
   large peaks up and the slewing low-pass pulls them down.

Linearity over corners
   First attempt: the CR and low-pass ranges were balanced at tt, giving a
   shaper INL of 0.84% at tt but 1.51% at ss and 1.16% at ff. Second
   attempt: eight pole-zero copies, a 1/200 CR mirror and a wider low-pass
   range gave 0.91%, 1.30% and 1.61%, and 0.95%, 1.40% and 1.28% for the
   held peak (linearity bench). Probes at tt showed three separate errors
   at 6 fC: +1.6% at the first stage, +2.7% in the output stage and -5% in
   the CR and low-pass, with a minimum near 4.5 fC. Third attempt: the
   output stage's gain rose 2.5% with swing from the drain conductance of
   the current sources on its output, even with ideal load resistors, so
   all five sources on it were cascoded (gain 4.58 to 4.60 from 1 to
   6 fC). With the output linear, the low-pass compressed from about 2 fC
   while the CR expanded only from about 4 fC, and wider tails on both
   (7.6 and 5.1 uA) make them cancel. The held-peak INL is 0.29% at tt,
   0.31% at ss and 0.16% at ff (linearity bench). Both stages still slew at
   full scale, but the peak now moves only 20 to 40 ns later at 6 fC.

Operating point of the CSA and shaper (open)
   Some pairs of CSA and shaper netlists gave no DC solution at one corner,
   and the fallback left the CSA off with the shaper output near 2.9 V.
   The DC loop from the CSA output through the pole-zero copies, the first
   stage and the CR transconductor settles from power-up and from a
   stalled CSA at every corner since the start-up clamp (startup bench),
   but a DC solve that fails still falls back to a transient that may stop
   before the large RC nodes settle, and the noise variants of the third
   attempt met this.

Output stage gain
   Body effect in an NMOS output pair gave a gain of 3 instead of 4.6 and a
   rising top end. The pair became PMOS with its wells on the sources.

PMOS bias line
   At 1 um length the PMOS bias line ran 35% high, and it was moved to
   2 um.

No operating point for a stalled CSA at ss
   The start-up bench held its stalled copy with the shaper output at
   2.9 V, and at ss no operating point was found, so the copy began from
   the transient fallback with the CSA at ground, not stalled. The peak
   hold has no findable operating point at ss once its input is above
   about 2.73 V: its tail sits at VDDA and the pair carries only
   femtoamperes, so the drive node is set by leakage. A real stall (CSA at
   VDDA, holder capacitor empty) puts the shaper output at 2.92 V at ss. A
   20/1 um PMOS from the shaper output to ground, gated from the stage's
   cascode bias, now holds a stalled output at 2.68, 2.95 and 3.21 V at ss,
   tt and ff, and takes 0.1 nA at 2.4 V at ss, so twice full scale is left
   alone. It moves the gain by 0.12 to 0.16% and the peak by 3 to 4 ns
   (shaper and linearity benches). A clamp inside the peak hold solved the
   operating point but held 2.3 V with 669 mV of error. The bench now holds
   the real stall, with the holder's capacitor empty.

Peak hold
---------

Held value crept up in hold
   A symmetric OTA whose output was switched to one side in hold left half
   its tail current charging Ch at balance. The output became a gain stage
   driving an NMOS into a PMOS diode and a x4 mirror as the one-sided
   device, with 20 kOhm in series with Ch for a zero.

Miller capacitor ruled out
   A capacitor across the output device couples about 1 V times Cc/Ch onto
   the held value. The dominant pole is a 570 fF capacitor from the OTA
   output to VSS.

Low phase margin
   With 5 kOhm in series with Ch the crossover sat on the zero (33 deg).
   20 kOhm and the 570 fF capacitor give 53 to 57 deg.

Upward droop in hold
   Leakage of the off NMOS was copied four times into Ch, about 0.16 mV/us
   at 27 C. A 0.5 uA bleed onto the mirror diode keeps the output device
   off, and the droop is now 0.0026 mV/us at ff_3v6_70c.

Jump when hold is asserted
   With a flat input at 0.70 V, asserting PEAK raised the held value by
   47 mV at tt. In track mode the one-sided device sourced the 8 uA of the
   track sink, and when hold removed the sink that current kept charging
   Ch until the loop reacted. A forced conversion read 32 codes instead of
   about 10, and 0.25 fC was held at the jump level (linearity bench, tt,
   1.38% INL). The sink now fades out over about 0.4 us from a 300 fF gate
   capacitor, and a replica of one sink finger takes back a bleed at the
   mirror gate, so the one-sided device follows the sink down without the
   loop moving. The step is 0.39 to 0.53 mV over the three corners (hold
   bench).

Sink fade alone left 2.4 mV at ff
   Without the replica the mirror only turned off once the gain stage's
   drive had fallen to the bleed, and that drive change, divided by the
   first stage's gain, stayed on Ch.

Bleed switched at the mirror gate
   A bleed switched on by peakb put -100 mV and +130 mV transients on the
   output from the charge of the switched node. The bleed and replica now
   run in track too, with no switch at the mirror gate.

Replica ratio off
   A 0.4 um replica of one 1.6 um sink finger carried 1/2.4 to 1/3.6 of the
   sink instead of 1/4, from its narrow width and a drain near 3 V. The
   sink is now built of 0.4 um fingers and the replica is cascoded, which
   gives 1/3.9.

Bleeds in triode near VDDA
   Bleeds from the strong-inversion bias went into triode near VDDA and the
   mirror turned off too slowly, leaving 1.4 mV at ff. The bleeds and the
   tail now come from a weak-inversion bias at 0.44 uA.

Capture error after the fix
   Removing the hold-entry offset first made the capture error worse, -7.4
   to -8.6 mV at 0.8 V, because the old offset had hidden the coupling of
   the falling tail onto Ch. The input pair's bodies moved from the tail to
   VDDA, and the error is -1.5 to -2.6 mV.

Load pair offset on the held value
   The load pair M7/M8 (2/1 um) had 0.9 of the input pair's
   transconductance, so its mismatch reached the held value almost whole:
   about 2.4 codes of pedestal sigma from the peak hold (a 1 mV gate step
   on one device at a time at tt, scaled by the kit's matching). Larger
   loads would have loaded the node that sets the loop's mirror pole.
   Each load now has about 100 kOhm of rppd degeneration, which cuts its
   transconductance to 0.18 of the pair's and adds no capacitance there.
   The peak hold's share is 0.86 code, now led by its input pair, whose
   gate area cannot grow without the loop's margin (hold and loop_hold
   benches, tt).

Degeneration moved the track offset
   With the loads degenerated and the gain device M9 not, the track offset
   rose from 0.5 to 1.9 mV at tt (2.2 mV at ff), which the loop gain
   divides but does not remove. It is inside the 5 mV row, and the
   pedestal's centring counts it. The loop's margin fell from 50.0 to
   47.0 deg at ff.

Hold loop margin lost to the channel's loads
   The hold loop bench loaded the held net with the comparator alone and
   drove the input from 1 kOhm. With the front end's 10 fF on the held net,
   20 fF on the comparator output and the CSA and shaper driving the input
   (about 400 kOhm with an effective 300 fF at their baseline), the margin
   fell to 47.53, 48.77 and 45.27 deg at tt, ss and ff (loop_hold bench
   at commit 21e4c8d). The load pair's degeneration had raised the
   mirror node's impedance and lowered its pole. A 150 fF cap_cmim across
   each degeneration resistor gives 50.64, 52.51 and 47.75 deg (loop_hold
   bench at commit 8b55464), and the resistors still set the offset at DC. 100 fF would give 47.20 deg at ff
   and a larger dominant capacitor stopped near 47 deg.

Memory of a hold in the bypass capacitors
   Through WAIT the input pair is switched fully to one side, so the two
   degeneration nodes sit about 0.6 V apart, and the bypass capacitors keep
   that imbalance for about 15 ns after PEAK falls. The undershoot after an
   ordinary hold grew from 313, 345 and 274 mV to 328, 362 and 287 mV at
   tt, ss and ff, and after a twice full-scale hold from 309, 348 and
   271 mV to 325, 367 and 283 mV, with the return within 1 mV at 0.62,
   0.71 and 0.57 us (hold bench at commits 21e4c8d and 8b55464). The
   undershoot itself waits for the control's overload findings.

Comparator
----------

Slow at the top of the input range
   The first-stage output saturated near the tail at a 1.65 V input and had
   to swing back, 14 ns slower than at the bottom. An NMOS clamp cut the
   difference to about 9 ns.

Offset of the mirror load
   The first stage's NMOS mirror load (2/1 um) ran at 0.9 of the input
   pair's transconductance, and the comparator's input offset sigma was
   6.6 mV (2.4 codes of pedestal sigma, a 1 mV gate step on one device at
   a time at tt, scaled by the kit's matching). Larger loads or a larger
   pair slowed the delay past 50 ns, and a larger pair also loads the peak
   hold's loop. The first stage now has 110 kOhm rppd loads, with a gain
   of about 5, and a second pair with a long mirror follows it, so the
   second stage's offset is divided by the first stage's gain. The input
   pair is unchanged. The offset sigma is 2.2 mV (0.78 code), and a DC
   deck of 40 comparators on the kit's mismatch models gives 1.7 mV. The
   delay no longer depends on the input level (comparator bench).

Too fast with a full second stage
   With a 10 uA second tail the delay was 14 to 18 ns, under the 30 ns
   floor, because the first stage's gain builds up the ramp's overdrive
   five times faster. A 1.3 uA second tail gives 36.7 to 41.5 ns over the
   corners, and the comparator draws 27 uA at VDDA instead of 37 uA
   (comparator bench).

Level shifter
-------------

Slow falling edge
   Pull-ups of 0.3/4 um gave an 8 ns falling edge. At 0.5/2 um it is 3 to
   4.7 ns, and the shifter still flips at mos_sf, -20 C, VDDA 3.6 V and
   VDDD 1.08 V.

Ramp, bias and baseline DAC
---------------------------

VBL kicked by each ramp reset
   VRST jumps 0.6 V and the buffer's input pair carried it through the tail
   into the ladder tap, 8 mV on VBL. A smaller input pair and 1 pF from the
   tail to VDDA bring it to 1.5 mV.

VBL - VRST short of 22 mV
   The stopped ramp current parked on VRST pulled it up, and the gap was
   16 mV. A matching current into the buffer's mirror diode restores 21 mV.

Reset gap in codes over corners
   The reset level sat 7.6 codes below VBL, and with the comparator delay
   and holder offset the nominal pedestal was 12 to 14 codes. A resistive
   gap alone, cut to centre tt, gave 7.98, 8.76 and 7.13 codes at tt, ss
   and ff (spread bench), since the gap in codes scales with rppd times
   cap_cmim. The gap is now a 3.6 mV resistive part (R1, the centring
   knob, about 0.2 code per um of its length) and a PTAT step of about
   9.7 mV from a 5:4 PMOS pair on IBIAS, and the pedestal was 8.10, 8.06
   and 7.89 codes before the peak hold's and comparator's changes joined
   it (spread bench).

Buffer output resistance
   At W/L 8 the VRST buffer had 17.8 kOhm. W/L 24 gives 11.7 kOhm.

SLOPE step spread
   LSB devices 0.32 um wide tracked the main copy poorly, and the step moved
   from 1.10% to 1.33% over corners. Every ramp PMOS uses 1 um fingers and
   each LSB is six devices in series, which gives 1.175 to 1.182%.

Start and stop delays of the wrong sign
   The run switch coupled onto Cr, giving -6.8 and -4.3 ns. A dummy switch
   driven by runb gives +2.6 and +1.8 ns.

Ramp slope mismatch
   Bias copies from 128 um2 PMOS gave 1.8% sigma of slope. They are 512 um2
   in the bias cell.

Benches
-------

Charge 7% high
   The detector current was Q/28 ns on a trapezoid of 28 ns flat with two
   2 ns edges, whose area is Q x 30/28. The channel, noise and linearity
   benches injected 7% too much charge, which read the gain high and the
   ENC low. The height is now Q/30 ns. The first channel figures in the
   README (code 231 and 232 for 6 fC at tt) were taken before this fix.

Sign-off run too long for two cores
   The trimmed bench ran the whole channel with the control in d_cosim,
   nine runs of about 29 CPU minutes, and a whole sign-off run took about
   six CPU hours. The trimmed bench is now a chain driven by the control's
   sequence from sources at the kit buffers' inputs, with the full WAIT,
   RESET and RUN counts, and with steps of up to 10 ns it takes about
   2 CPU minutes a run. It printed the figures of the whole-channel bench
   (pedestal 12.20, 13.82 and 10.86 codes and gain 36.51, 38.32 and
   34.37 codes/fC at tt, ss and ff, codes 49, 123 and 195 at tt) on the
   netlists of the earlier commit f29c2c2. The channel, threshold and
   power decks run trap at a tolerance of 1e-3, which printed the same
   codes, hit-to-valid times, forced codes and thresholds as gear at 1e-4
   at every corner and both leakages (channel bench), and the same analog
   power and counting cycles (power bench, tt). The control's run at
   transistor level keeps gear, since trap moved its energy per cycle by
   about 10%.

Whole-channel decks twice as slow at ss
   The whole CI run at a62a7c4 took 192 CPU minutes, the channel bench 92
   of them, with each run at ss about 21 minutes against 12 at tt. Both
   took about 45000 timepoints (rusage in the channel deck at 100 pA), but
   Sparse 1.3 spent 489 s factoring at ss against 83 s at tt. With KLU the
   first 3 us at ss took the same 6242 timepoints and 6.6 s of factoring
   against 72.7 s, and the whole run took half the time. The channel and threshold
   decks now ask for KLU. The other benches keep Sparse: under KLU the
   start-up bench met singular matrices in its operating point and stopped
   with "timestep too small" within 21 us at tt and ff. About 26 of the
   39 timepoints of each clock cycle fall on the clock's edges, so steps
   of up to 5 ns in place of 2 ns saved only about 15% at tt. The whole CI run at 2b711c7 then
   took 128 CPU minutes, the channel bench 49 of them (7.7 to 9.3 minutes
   a run, ss included), with codes of 222, 232 and 212 to 213 at tt, ss
   and ff.

Ramp's bias line forced by the benches
   The noise, linearity and startup benches drove 10 uA into the bias
   cell's ramp output with no ramp to take it, which lifted that line
   above VDDA onto a junction. They now load it with the ramp's input
   diode, and the ENC and INL at tt moved by under 0.1 e and 0.001%
   (noise and linearity benches).

Loop benches without the channel's loads
   The CSA and shaper loop benches carried a 100 fF stand-in load and the
   ramp's a PMOS stand-in for the comparator. They now carry the channel's
   wire loads, the baseline DAC at BL = 16, the peak hold in track and the
   real comparator. Each margin moved by under 0.1 deg (loop_csa,
   loop_shaper and loop_ramp benches, tt, ss and ff).

Channel
-------

Opened loop copies missing in a clean build
   The Makefile listed the opened copies of peak_hold and ramp as
   prerequisites of the leaves before the variable that names them was
   set, so a clean build made none, and the first whole sign-off run could
   not run loop_hold or loop_ramp. The variable is now set with the others
   at the top of the Makefile.

Runs cut off on a loaded machine
   With nine whole-channel runs and six mismatch samples sharing eight
   cores, every channel run passed the default 30 minutes and was stopped
   without a figure. The channel and threshold benches allow 60 minutes.

Operating point of a mismatch sample
   The first mismatch sample of the trimmed bench at tt found no operating
   point (timestep too small in the transient operating point). Since the
   CSA's start-up clamp it converges, and all six samples convert (trimmed
   bench, tt, whole sign-off run of 2026-12-22).

Untrimmed pedestal and gain of the mismatch samples (open)
   Before the start-up clamp the trimmed bench at tt read untrimmed
   pedestals of 12.2 codes (nominal), 15.9 and 23.9 codes (samples 2 and
   3). With the clamp in the netlist the samples read other values, and the
   figures below are the current ones (trimmed bench, tt, 2026-12-22). The
   pedestals are 11.3, 17.1, 13.0, 17.0 and 13.8 codes in samples 1 to 5,
   where 8 is nominal. BL moves the pedestal 8 codes down and 7.5 up, so
   each of these can be brought within 5 to 11. In sample 6 the forced
   conversion was empty: CMP never rose in RESET and the control latched
   CODE = 0 with VALID, as it must (DR-19), so its pedestal lies below the
   reset level by an amount that the bench cannot read. The untrimmed gain
   is 36.52 codes/fC nominal, and 40.47, 38.34, 36.68, 36.12, 36.33 and
   33.24 codes/fC in samples 1 to 6. SLOPE moves the ramp current by 9%
   either way, so sample 1, 12.4% high, can be trimmed only to about
   37.1 codes/fC, outside 36 within 1.5%. The nominal 4.2 codes of pedestal
   are about what the comparator delay and the holder offset add. Neither
   spread has been traced to its devices yet.

Empty forced conversion misread by the trimmed bench
   The trimmed bench read the pedestal from the first ramp release after
   8.2 us. In sample 6 the forced conversion was empty and released no
   ramp, so the bench took the next park's release and printed a pedestal
   of 348.8 codes and the 1 fC code as the forced code (whole sign-off run
   of 2026-12-22 at 99b375d). The bench now reads the four codes with the
   project's code reader (bench/measure/code.ngs), one rise of VALID per
   conversion, and takes a forced code of 0 as an empty conversion, since a
   real code is never 0. It then prints force_empty = 1 and no pedestal. A
   code or a crossing that cannot be read prints an error and no figure.

SETTLE shorter than five holder time constants
   The product's SETTLE was 25000 cycles (0.5 ms), while the plan asks for
   five holder time constants at the slowest corner. The shaper bench
   measures the holder's time constant at 104.7 us at tt, 91.8 us at ss and
   111.5 us at ff, so 0.5 ms was 4.5 time constants at ff. SETTLE is now
   30000 cycles (0.6 ms, 5.4 time constants at ff).

Operating point of the whole channel
   The stopped ramp node has no DC path, and the control's outputs are 0 at
   the operating point, so the channel's transient operating point failed.
   The channel benches start the ramp node with an initial condition near
   VRST, and the control resets the ramp at once.

SETTLE short of five time constants again
   The holder's larger devices lengthened its time constant to 118.5,
   105.2 and 125.8 us at tt, ss and ff (shaper bench, whole CI run at
   77a40c0), and 30000 cycles were 4.8 of them at ff. SETTLE is now 32000
   cycles (0.64 ms, 5.1 time constants at ff).

Idle threshold a code higher (open)
   With the new reset level, comparator and shaper the idle threshold is
   5.03, 5.31 and 4.84 codes at tt, ss and ff (channel bench), against 4.0
   to 4.4 before. The transistor benches search twice, so the park keeps
   the whole-cycle quantisation of the search, and the crossing's phase
   within the cycle moved with the reset level. In the threshold bench's
   single case 0.08 fC stays quiet and 0.15 fC fires at every corner (whole
   CI run at commit 8b5ce0c). At ff_3v6_70c, though, the threshold is about
   0.15 fC, and in whole-channel runs with the product's control 0.15 fC
   fails to start a conversion after some parks (the first park after
   reset, and just after a refresh search). The first resets of a search
   lift the held node for a few microseconds, so some searches count one
   cycle more, and the whole-cycle count moves the park by half a cycle.
   The half-cycle release and the re-centred OFFSET of the control's review
   findings are the fix.

Holder slower away from the corner pairing
   The holder's time constant scales as its capacitor times UT over its
   tail current, and the corners pair slow capacitors with -20 C. The
   shaper bench gives 167.4 us at ss with slow passives at 70 C, and
   172.7 us with ss transistors, fast resistors and slow capacitors at
   70 C and 3.0 V (hand runs of the generated deck with the .lib, .temp
   and supply lines changed), where the 0.64 ms SETTLE is 3.7 time
   constants. SETTLE_CYCLES is now 44000 (0.88 ms, 5.1 of the slowest).
   The same runs at commit 1468c95, after the feedback units and the
   ISHAPE bypass, give 167.3 and 172.6 us, and 156.1 us with ff
   transistors at 3.6 V.

Start from an empty holder and a timer that could wrap
   After power-up the holder's capacitor is empty, and the shaper reaches
   its baseline up to 15.7 ms later (startup bench's stalled copy, fast
   transistors with fast resistors and slow capacitors at 70 C and 3.6 V,
   by hand at commit d269b21; 9.4 ms from power-up), while the control
   searched 0.64 ms
   after reset. Its timer was 16 bits with a
   cast that would have cut any count above 65535 without a warning. The
   control now waits START_CYCLES = 1000000 (20 ms) after reset and
   SETTLE_CYCLES after a trim change. Every timer's width follows from its
   largest parameter, and the control stops at elaboration when a
   parameter does not fit (Icarus, Verilator and Yosys each stop on a
   wrong value). The logic bench runs the product's start count of 70000
   cycles to the exact cycle. The cold fast-transistor point with slow
   passives stopped with "timestep too small" and is not measured. Since
   the stall clamp the stalled copy recovers as fast as a power-up: at
   commit 1468c95 the point above gives 9.4 and 9.5 ms, and the slowest
   point found is 11.4 and 11.5 ms, ss transistors with slow capacitors
   at 70 C and 3.0 V (either resistor corner). The cold point, ff
   transistors with slow passives at -20 C and 3.6 V, still stops with
   "timestep too small" at 0.45 ms, with Newton naming ibias_s, the
   stalled copy's IBIAS pin; it is listed under crossings in
   signoff/pending.

Layout of the CSA core
----------------------

Gates shut in by the guard ring
   The kit's device generator with a guard ring left no way out for the
   gate. Its gate bar is too thin for a via, and the ring's metal1 closes
   around it. The devices are drawn without the ring, with the gate bar
   taken out to the left in metal1, and with tap columns of the script's
   own on both sides.

Well ties too far from the active area (LU.a, LU.b)
   The input device as one row of 72 fingers had a single tap column, and
   its middle was 30 um from a well tie against the 20 um of LU.a, as were
   the replica MR (10 fingers of 4 um) and the 40 um feedback MOS. The
   folding sink (50 fingers of 0.5 um) and its cascode (46 fingers of 1 um)
   had a substrate tie column at each end only, and parts of their middles
   were more than 20 um from both (LU.b). The kit's LU.b rule passes an N+
   shape that any grown tie touches, so its deck did not flag them. The
   input device is four segments of 18 fingers and MR two of 5, each with a
   tap column on either side. A device whose two tap columns stand more than
   36 um apart (the feedback MOS, the folding sink and its cascode) also has
   a tie strip along its gate bar. LVS merges the parallel segments, and
   `make reach` (scripts/tie_reach.py) measures every part of the core's
   active area against both rules.

Tap well and contact ends (NW.e1, M1.c1, TGO.f)
   The first tap columns had 0.5 um of NWell around them against 0.62, their
   metal1 stopped flush with the contacts at the ends, and the 0.3 um tie
   strip of the feedback MOS left a 0.84 um sliver of thick oxide against
   0.86. The well now reaches 0.65 um past each tie, the metal1 0.05 um past
   the contacts, and the tie strip is 0.4 um wide.

Floating dummy capacitors
   The dummy cap_cmim units first had their plates tied only to each other.
   The extracted loop bench then stopped with a singular matrix at their
   floating nodes. Both plates of each dummy are now on VSS, and LVS drops
   them as shorted devices.

No operating point with the fingers apart
   Magic's extraction gives one instance a finger, 213 transistors in the
   core. With that netlist the DC solve failed, the fallback transient
   stopped before the bias filters had settled, and the loop bench found
   the CSA in its low state (IN at 0.86 V, P1 at VDDA) and printed no
   margin. The extraction now merges parallel fingers into one multi-finger
   device as the schematic draws it (scripts/merge_fingers.py), which also
   keeps each device's mismatch to its whole area, and the operating point
   is found directly, equal to the schematic's.

Wiring from IN to FB added to Cf
   The first extraction had 19 fF from IN to FB, mostly from their metal4
   tracks side by side along the channel. Cf rose from 49 to 68 fF, the
   noise bench's gain fell from 15.8 to 11.7 uV/e at tt and the ENC rose
   from 237 to 283 e (``signoff sim`` of the noise bench at tt on the
   working tree after commit 9c77278, against the schematic core). IN and FB now lie at the two ends of the channel, a
   single finger gets short buses, its pins stand clear of the tap risers,
   and the joined bottom plates of Cf and Cinj reach IN once, away from the
   FB riser. That leaves 3.5 fF, and Cf is drawn at 5.45 um instead of
   5.65 um, so that with its wiring it stays at the 48.8 fF of Cinj. The
   noise bench on the extracted core then gives 241 e at tt (whole CI run
   at commit 8b5ce0c).

Whole-channel operating point at ss with the drawn core
   With the extracted core the threshold bench's DC solve at ss failed
   through gmin and source stepping, and the fallback transient stopped
   with "timestep too small" with IN at 1.16 V, in the CSA's second
   operating point. The same deck with the schematic core converged after
   gmin stepping, and so did the extracted one without its wiring
   capacitors or its junction areas (hand runs of the ss deck's start in
   a copy of its run folder), so the solve was on an edge rather than
   wrong. The whole-channel decks (channel, threshold, power) now
   give ``.nodeset`` guesses of 2.3 V on IN and the CSA output, which only
   steer the first iterations. The DC solve then converges at once to the
   schematic's point (IN 2.284 V at ss) and the threshold rows are met.

Start-up bench stopped at the cold fast crossing
   With fast transistors, slow resistors and capacitors, -20 C and 3.6 V
   the start-up bench stopped with "timestep too small" at 0.45 ms, where
   the stalled CSA's folded node falls 1.8 V in about 10 us and a 20 us
   step landed on the edge. A truncation tolerance of 1 in place of 7
   (``.options trtol=1`` in the bench) shortens the step ahead of the edge.
   The runs, what else was tried and the figures with the option are in
   the crossings document (Crossings of the specified ranges, section 4).
