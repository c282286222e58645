# nyapeakslope

nyapeakslope is one self-triggered readout channel for a CdTe strip detector on IHP SG13G2, to be shipped as a hard macro with production trim. A charge-sensitive amplifier (CSA) integrates the charge of a 10 pF strip. A pole-zero network and a second-order shaper, whose resistors are transconductors with a limited output current, shape it. Large charges make the transconductors slew, so their peak comes later as the charge grows. A one-sided peak detect-and-hold catches whatever peak arrives, and a Wilkinson ramp with one continuous-time comparator converts the held value into an 8-bit code at 50 MHz.

The same comparator is the hit discriminator. While idle the ramp is parked a few codes above the baseline that the comparator sees, at a level that the control finds itself by searching from below the baseline and averaging. A slow baseline holder servoes the shaper output to VBL and is frozen while a peak is held.

## 1 Status

Every analog leaf has a first-cut schematic, and the whole channel converts a 6 fC event in ngspice at every corner, with the conversion control running in d_cosim. The figures below come from the runs named beside them. Several rows of the specification are not met yet, and each stands in `signoff/pending` with its reason. CI prints that list.

## 2 Pins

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
| SLOPE[3:0] | in | VDDD | ramp slope trim, 1.2% a step, 7.5 is nominal |
| CODE[7:0] | out | VDDD | converted code, stable while VALID is high, 0 for an empty conversion |
| VALID | out | VDDD | high from the code latch until the next hit or FORCE |
| BUSY | out | VDDD | high from a hit until idle, while FORCE is pending and during every settle and search |

## 3 Operation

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
| SETTLE_CYCLES | 25000 (0.5 ms) | 0 |
| REFRESH_CYCLES | 50000 (1 ms) | 2000 (40 us) |
| SPREAD, OFFSET | 8, 0 | 8, 0 |

## 4 Trim

BL moves the baseline holder's target by half a code a step, and SLOPE sets the ramp current to 1 + (SLOPE - 7.5) x 1.2% of nominal. The pedestal is found with forced conversions by a binary search of BL, in which a code of 0 counts as below target, and SLOPE is chosen from 1 fC and 5 fC injections so that (C5 - C1)/4 is closest to 36. Every step waits for VALID with a time-out and one retry. The procedure on the real-number model is not built yet.

## 5 Results

The table below gives the main figures of the schematic, since no layout is extracted yet. They come from `signoff sim` runs of each bench on 2026-12-22 at the corners of the specification: tt_3v3_27c, ss_3v0_m20c (3.0 V, -20 C, slow passives) and ff_3v6_70c (3.6 V, 70 C, fast passives).

| Figure | tt | ss | ff | Bench | Limit |
|---|---|---|---|---|---|
| Code of a 6 fC event, 0 and 100 pA, BL = 16, SLOPE = 8 | 231 | 243 | 218 | channel | 194 to 254 |
| Hit to valid code, 6 fC | 11.01 us | 11.25 us | 10.75 us | channel | 12 us at ss |
| Forced conversion, untrimmed pedestal | 13 | 14 | 11 | channel | 8 ± 3 after trim |
| Idle threshold above the held baseline | 4.02 codes | 4.35 codes | 4.23 codes | channel | |
| 0.08 fC fires, 0.15 fC fires | no, yes | no, yes | no, yes | threshold | no, yes |
| BUSY falls after a conversion | 0.62 us | | | channel | |
| ENC, 10 pF, 100 pA, .noise estimate | 285 e | 278 e | 295 e | noise | 250 e rms |
| Held-peak INL, 0.25 to 6 fC | 0.29% | 0.31% | 0.16% | linearity | 1% |
| Held gain | 99.7 mV/fC | | | linearity | |
| Peak time, 0.25 and 6 fC | 0.983, 1.005 us | | | linearity | |
| Baseline shift 11 us after 6 fC | 0.19 code | 0.13 code | 0.24 code | shaper | 0.5 code |
| CSA A0 times beta | 203 | 217 | 167 | loop_csa | 100 |
| CSA loop phase margin | 90.1 deg | 90.7 deg | 89.2 deg | loop_csa | 60 deg |
| Shaper loops, least phase margin | 89.0 deg | 89.3 deg | 88.7 deg | loop_shaper | 45 deg |
| Peak hold loop phase margin | 52.7 deg | 54.6 deg | 50.0 deg | loop_hold | 45 deg |
| VRST buffer phase margin | 77.9 deg | 78.3 deg | 77.2 deg | loop_ramp | 45 deg |
| Comparator delay on the ramp | 37.0 to 46.5 ns | 36.1 to 44.8 ns | 37.0 to 46.8 ns | comparator | 40 ns |
| Power from both supplies and the references | 2.53 mW | | | power | 3 mW |

The power figure comes from the whole sign-off run of 2026-12-22 on a clean clone. Of the 2.53 mW, 0.21 mW is the control as kit cells at transistor level (4.13 pJ a cycle while waiting, 4.33 pJ while counting, weighted by 248 counting cycles of 1000). That run timed the whole sign-off at 41 minutes of wall time and 228 minutes of CPU on this machine. Its loop_hold and loop_ramp runs failed because the Makefile did not yet build their opened loop copies. After the fix, those two benches were run again at each corner from a clean clone, and the figures above come from that run.

The ENC misses the specification's 250 e rms, and the stretch goal of 160 e, at every corner. About 40% of the noise power at tt comes from the CSA (the input PMOS and the feedback MOS) and the rest from the shaper's own amplifier and transconductor devices (`doc/design_notes.rst`). The gain and pedestal after trim, the model's agreement and the mismatch rows need the real-number model and its trim procedure, which are not built yet. From the channel bench at tt the untrimmed gain is (231 - 13)/6 = 36.3 codes/fC. The trimmed bench, which reads the gain from the comparator's crossing times, was run once at tt outside CI and did not finish within its 30 minutes on a loaded machine, so it has given no figure yet. Its first mismatch sample found no operating point.

## 6 Verification

CI runs `.ci/run`, which installs what it needs and calls the test command below. It builds the leaf netlists with xschem, the control in Icarus and Verilator and as sg13g2_stdcell cells with Yosys, and then runs sign-off on each configuration in `signoff/`.

    make test

The project needs `signoff`, its sign-off command, on the PATH. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is an open item of `signoff/pending`, which `make test` prints after the run.

The benches are plain ngspice decks in `bench/`, except the power bench, which is a command bench (`scripts/power.sh`). Charge is always a 30 ns current pulse from the detector model at IN (10 pF, leakage with its shot noise in the noise bench), so it is exact at every corner. The whole-channel benches run the control RTL in d_cosim (Icarus) with its outputs driving kit buffers on VDDD and the level shifters at transistor level.

The table below gives the CPU time of one run of each long bench on one core of this machine, from the runs above. The whole-channel runs grow to well over 30 minutes of wall time when more runs than cores share the machine, so their benches allow 60 minutes.

| Bench | Simulated | CPU |
|---|---|---|
| channel, whole channel with d_cosim | 23.5 us | 16 to 21 min |
| threshold, whole channel | 16.5 us | about 13 min |
| power, channel part | 22.5 us | 15 min |
| power, control at transistor level | 630 ns | 16 min |
| flow, OpenROAD to routing | | 10 min |
| linearity | 66 us of the chain | 37 s |
| noise | .noise and 7 us | 10 s |

## 7 Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics (csa, gm_resistor, shaper, baseline_dac, peak_hold, ramp, comparator, bias, level_up) |
| spice/ | hand-written levels above the leaves: front_end, channel_core and the channel macro |
| rtl/ | conversion control, its synthesis script and the Verilator run |
| bench/ | ngspice benches, the logic bench and the control's bench settings |
| scripts/ | power, logic and flow benches, the gate netlist to SPICE writer and the loop opener |
| flow/ | OpenROAD flow configuration and constraints of the control |
| signoff/ | locked limits, configuration and open items |
| doc/ | design notes and the review table |
