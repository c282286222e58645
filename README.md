# nyapeakslope

nyapeakslope is one self-triggered readout channel for a CdTe strip detector on IHP SG13G2, to be shipped as a hard macro with production trim. A charge-sensitive amplifier (CSA) integrates the charge of a 10 pF strip. A pole-zero network and a second-order shaper, whose resistors are transconductors with a limited output current, shape it. Large charges make the transconductors slew, so their peak comes later as the charge grows. A one-sided peak detect-and-hold catches whatever peak arrives, and a Wilkinson ramp with one continuous-time comparator converts the held value into an 8-bit code at 50 MHz.

The same comparator is the hit discriminator. While idle the ramp is parked a few codes above the baseline that the comparator sees, at a level that the control finds itself by searching from below the baseline and averaging. A slow baseline holder servoes the shaper output to VBL and is frozen while a peak is held.

## 1 Block diagram

```
          Cf || MF (+ start-up clamp)
        +----||-----+
        |           |         pole-zero and CR-RC2 shaper      peak hold
 IN ----+--[ CSA ]--+--> PZ --> CR gm --> RC gm --> RC gm --> [ D&H ] ---+
 INJ --||                        ^ baseline holder to VBL        ^ PEAK  |
      Cinj                       | (frozen while PEAK is high)   |       v
                             BL DAC <--- BL[4:0]                 |    (+)
                                                                 |   comparator --> level_up
 IBIAS, ISHAPE --> bias (VBL, VRST, block currents)              |    (-)              |
                                                                 |     ^               v
              SLOPE[3:0] --> ramp (Cr, VRST buffer) -------------|-----+      conversion control
                                ^                                |            (50 MHz, counter)
                                +--- RAMP_RST, RAMP_RUN, PEAK ---+----------- CLK, RST_N, FORCE
                                                                              CODE[7:0], VALID, BUSY
```

The analog blocks run on VDDA (3.0 to 3.6 V) and the control on VDDD (1.08 to 1.32 V). The control's outputs reach the analog blocks through level shifters (level_up), and the comparator's output comes back at VDDD.

## 2 Results

The figures below are schematic figures, since no layout is extracted yet. They come from the whole sign-off run of 2026-12-23 (`.ci/run` on a clean clone of commit e65334c; the run at 99b375d the day before gave the same figures) at the corners of the specification: tt_3v3_27c, ss_3v0_m20c (3.0 V, -20 C, slow passives) and ff_3v6_70c (3.6 V, 70 C, fast passives). The limit column gives the specification's limit, or the project's own where the specification has none. Of the 2.53 mW, 0.21 mW is the control as kit cells at transistor level (4.13 pJ a cycle while waiting, 4.33 pJ while counting, weighted by 248 counting cycles of 1000).

| Figure | tt | ss | ff | Bench | Limit |
|---|---|---|---|---|---|
| Code of a 6 fC event, 0 and 100 pA, BL = 16, SLOPE = 8 | 230 | 243 | 218 | channel | 194 to 254 |
| Hit to valid code, 6 fC | 10.99 us | 11.25 us | 10.75 us | channel | 12 us at ss |
| Forced conversion, untrimmed pedestal | 13 | 14 | 11 | channel | 8 ± 3 after trim |
| Idle threshold above the held baseline | 4.02 codes | 4.35 codes | 4.24 codes | channel | |
| 0.08 fC fires, 0.15 fC fires | no, yes | no, yes | no, yes | threshold | no, yes |
| BUSY falls after a conversion | 0.62 us | 0.66 us | 0.60 us | channel | |
| ENC, 10 pF, 100 pA, .noise estimate | 285 e | 279 e | 295 e | noise | 250 e rms |
| Held-peak INL, 0.25 to 6 fC | 0.28% | 0.30% | 0.17% | linearity | 1% |
| Held gain | 99.7 mV/fC | 95.0 mV/fC | 105.1 mV/fC | linearity | |
| Peak time, 0.25 and 6 fC | 0.984, 1.005 us | 1.045, 1.059 us | 0.904, 0.941 us | linearity | |
| Baseline shift 11 us after 6 fC | 0.19 code | 0.14 code | 0.25 code | shaper | 0.5 code |
| Holder time constant | 104.7 us | 91.8 us | 111.5 us | shaper | |
| CSA A0 times beta | 203 | 218 | 167 | loop_csa | 100 |
| CSA loop phase margin | 90.1 deg | 90.7 deg | 89.2 deg | loop_csa | 60 deg |
| Shaper loops, least phase margin | 89.0 deg | 89.3 deg | 88.7 deg | loop_shaper | 45 deg |
| Peak hold loop phase margin | 52.7 deg | 54.6 deg | 50.0 deg | loop_hold | 45 deg |
| VRST buffer phase margin | 77.9 deg | 78.3 deg | 77.2 deg | loop_ramp | 45 deg |
| Comparator delay on the ramp | 37.0 to 46.5 ns | 36.1 to 44.8 ns | 37.0 to 46.8 ns | comparator | 30 to 50 ns (40 ns budget, 20 ns window) |
| CSA settled after power-up, after a stall | 0.52, 0.49 ms | 0.49, 0.49 ms | 0.56, 0.53 ms | startup | 2 ms |
| Shaper at its baseline after power-up, after a stall | 9.5, 9.4 ms | 10.7, 10.7 ms | 8.0, 11.2 ms | startup | 20 ms |
| Power from both supplies and the references | 2.53 mW | | | power | 3 mW |

The ENC misses the specification's 250 e rms, and the stretch goal of 160 e, at every corner, after three recorded attempts. About 40% of the noise power at tt comes from the CSA (the input PMOS and the feedback MOS) and the rest from the shaper's own amplifier and transconductor devices (doc/design_notes.rst). The gain and pedestal after trim, the model's agreement and the mismatch rows need the real-number model and its trim procedure, which are not built yet. Every row not met and every part not built yet stands in `signoff/pending` with its reason, and CI prints that list.

The trimmed bench, one whole-channel transient with a forced conversion and 1, 3 and 5 fC events back to back at mid-scale trims, reads the untrimmed pedestal and gain from the comparator's crossing times. The untrimmed pedestal is 12.2, 13.8 and 10.9 codes at tt, ss and ff (8 nominal), and the untrimmed gain 36.52, 38.35 and 34.36 codes/fC (36 nominal; codes 49, 123 and 195 at 1, 3 and 5 fC at tt). Over six mismatch samples at tt the pedestal is 11.3 to 17.1 codes in five, and in the sixth the forced conversion is empty (CODE = 0 with VALID, its baseline below the reset level). The gain is 33.24 to 40.47 codes/fC; the 40.47 of sample 1 is 12.4% high, beyond the 9% that SLOPE moves, so that sample cannot be trimmed into the gain row (whole sign-off run of 2026-12-23 at e65334c).

After power-up the CSA settles within about 0.6 ms, and the shaper output reaches its baseline within about 11 ms, because the baseline holder's capacitor starts empty. Hold RST_N low, or discard conversions, for 20 ms after the supplies are up.

## 3 Running it

The main job converts one 6 fC event through the whole channel at typical, with the control running in d_cosim:

    make channel

The tests build everything (leaf netlists with xschem, the control in Icarus and Verilator and as sg13g2_stdcell cells with Yosys), run the known-answer tests of the project's measurement code, run the sign-off on each configuration in `signoff/`, and print the open items:

    make test

The project needs `signoff`, its sign-off command, on the PATH, with xschem, ngspice, Icarus Verilog, Verilator, Yosys, the OpenROAD flow and the IHP SG13G2 kit under `$PDK_ROOT`. CI runs `.ci/run`, which checks for them and calls `make test`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is an open item of `signoff/pending`.

The known-answer tests (`make check`, `tests/run.py` with its cases in `tests/cases/`) run the benches' shared measurement scripts in `bench/measure/` (ENC, INL, Tian loop margin, worst of a set, settling, code reading) and the power sum on inputs with known answers, and check that a missing or garbled input fails.

## 4 Run time

A whole run of `.ci/run` on a clean clone of commit e65334c took 72 minutes of wall time on the 8 cores of this machine on 2026-12-23, of which the sign-off took 68 minutes (4075 s). CI aims at 30 minutes and must stay under 120; the trimmed bench's nominal run and six samples, about 30 CPU minutes each, and the whole-channel benches set its length.

The table below gives the CPU time of one run of each bench at tt on one core of this machine. The short benches were timed with `/usr/bin/time` around `signoff sim <bench> --corner tt_3v3_27c` on 2026-12-22 (user CPU, one ngspice thread; it includes the command's own few tenths of a second). The whole-channel figures come from the whole sign-off runs of 2026-12-22, whose runs shared the machine, so their wall time grows well over 30 minutes when more runs than cores run at once; those benches allow 60 minutes. A bench with mismatch rows runs the nominal case and six samples, each as long as one run.

| Bench | Simulated | CPU at tt |
|---|---|---|
| channel, whole channel with d_cosim | 23.5 us | 16 to 21 min |
| threshold, whole channel | 16.5 us | about 13 min |
| trimmed, whole channel, nominal and six samples | 41 us | about 29 min a run |
| power, channel part | 22.5 us | 15 min |
| power, control at transistor level | 630 ns | 16 min |
| flow, OpenROAD to routing | | 10 min |
| linearity | 66 us of the chain | 39 s |
| startup, two front ends | 50 ms | 35 s |
| shaper | | 34 s |
| noise | .noise and 7 us | 15 s |
| ramp | | 7.1 s |
| loop_shaper | .ac | 4.5 s |
| loop_csa | .ac | 4.4 s |
| loop_ramp | .ac | 4.2 s |
| hold | | 2.9 s |
| comparator | | 2.3 s |
| baseline_dac | | 2.2 s |
| logic, control bench in Icarus | | 1.8 s |
| level_up | | 1.7 s |
| loop_hold | .ac | 1.5 s |

## 5 Pins

The macro has the pins below. Logic pins swing between VSS and VDDD, and analog pins are referred to VSS.

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | supply | 0 V | common ground and substrate |
| IN | in | analog | strip input, positive charge (holes) |
| INJ | in | analog | test-pulse input, a step of Q/Cinj (Cinj = 50 fF) |
| IBIAS | in | 10 uA into the pin | reference for every bias but the shaper's |
| ISHAPE | in | 10 uA into the pin | reference for the shaper's transconductors |
| CLK | in | VDDD | 50 MHz conversion clock |
| RST_N | in | VDDD | reset, asserted asynchronously, released synchronously |
| FORCE | in | VDDD | forced conversion, latched until served |
| BL[4:0] | in | VDDD | baseline DAC code, 16 is no shift, half a code a step |
| SLOPE[3:0] | in | VDDD | ramp slope trim, 1.5% a step, 8 is nominal |
| CODE[7:0] | out | VDDD | converted code, stable while VALID is high, 0 for an empty conversion |
| VALID | out | VDDD | high from the code latch until the next hit or FORCE |
| BUSY | out | VDDD | high from a hit until idle, while FORCE is pending and during every settle and search |

## 6 Operation

The conversion control (`rtl/conversion_control.sv`) runs on CLK. CMP and FORCE pass through two-flop synchronisers, and BL and SLOPE are sampled so that a change of either restarts the settle. Its states are listed below.

| State | Outputs | Next |
|---|---|---|
| SETTLE | peak hold tracking, ramp stopped, BUSY | after SETTLE_CYCLES, to SEARCH |
| SEARCH | ramp reset for at least 16 cycles until CMP is high, then released and counted until CMP falls, N_SEARCH times | spread within SPREAD counts and no time-out: PARK, else SEARCH again |
| PARK | ramp reset for exactly 16 cycles, then run for N_T half cycles, whatever CMP does | IDLE |
| IDLE | ramp parked at the threshold, BUSY low unless FORCE is pending | trim change: SETTLE; FORCE: WAIT; refresh due: SEARCH; CMP high: WAIT |
| WAIT | PEAK (hold, holder frozen), VALID low | after WAIT_CYCLES, to RESET |
| RESET | ramp reset | at least 16 cycles and CMP high: RUN; time-out: LATCH with CODE = 0 |
| RUN | ramp runs, counter counts | CMP seen low, or code 255: LATCH |
| LATCH | CODE loaded, VALID high | SETTLE after a trim change, else PARK |

N_T is the average search count in half cycles, rounded, plus OFFSET. An odd N_T ends the park on the falling clock edge. The code is the number of cycles from the ramp's release to the synchronised fall of CMP, less the two cycles of the synchroniser, and a real conversion never gives 0. FORCE is latched in every state, clears VALID at once and is served only from IDLE.

The parameters are set as below in the product and in the transistor benches, whose operating point starts with the baseline holder settled and whose transients have no device noise.

| Parameter | Product | Transistor benches |
|---|---|---|
| WAIT_CYCLES | 290 | 290 |
| N_SEARCH | 16 | 2 |
| SETTLE_CYCLES | 30000 (0.6 ms, five holder time constants at ff and some margin) | 0 |
| REFRESH_CYCLES | 50000 (1 ms) | 2000 (40 us) |
| SPREAD, OFFSET | 8, 3 | 8, 3 |
| RESET_TIMEOUT, SEARCH_TIMEOUT | 64, 64 | 64, 64 |
| ARM_CYCLES | 4 | 4 |

## 7 Trim

BL moves the baseline holder's target by half a code a step, and SLOPE sets the ramp current to 1 + (SLOPE - 8) x 1.5% of nominal, which covers -12% to +10.5%. The step is bounded by the gain row: half a step at the lowest setting, with the step's DNL and the model's gain error, must stay inside 1.5%. The pedestal is found with forced conversions by a binary search of BL, in which a code of 0 counts as below target, and SLOPE is chosen from 1 fC and 5 fC injections so that (C5 - C1)/4 is closest to 36. Every step waits for VALID with a time-out and one retry. The procedure on the real-number model is not built yet.

## 8 Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics (csa, gm_resistor, shaper, baseline_dac, peak_hold, ramp, comparator, bias, level_up) |
| spice/ | hand-written levels above the leaves: front_end, channel_core and the channel macro |
| rtl/ | conversion control, its synthesis script and the Verilator run |
| bench/ | ngspice benches, the logic bench and the control's bench settings |
| scripts/ | power, logic and flow benches, the gate netlist to SPICE writer and the loop opener |
| flow/ | OpenROAD flow configuration and constraints of the control |
| signoff/ | locked limits, configuration and open items |
| bench/measure/ | measurement scripts that the benches source (ENC, INL, loop margin, worst of a set, settling, code) |
| tests/ | known-answer tests of the measurement code, with their cases in tests/cases/ |
| doc/ | design notes and the review table |
