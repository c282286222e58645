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

The CSA core is drawn (section 3), and every figure below is simulated with its extracted netlist (Magic, capacitance only, fingers merged). Every other block is simulated from its schematic, since none of them is drawn yet. The figures come from the whole sign-off run of 2026-12-24 (`.ci/run` on a clean clone of commit 8b5ce0c) at the corners of the specification: tt_3v3_27c, ss_3v0_m20c (3.0 V, -20 C, slow passives) and ff_3v6_70c (3.6 V, 70 C, fast passives). The drawn core has since gained tie strips on its folding sink and cascode (commit 82d23b7), which add 1.6 to 2.8 fF to VSS on F2, SN, NB and VCN1; the whole run of 82d23b7 gave the same verdicts and the same failing figures of the pending rows, and the table was not regenerated from it. The limit column gives the specification's limit, or the project's own where the specification has none. Of the 2.59 mW, 0.19 mW is the control as kit cells at transistor level without its routed clock tree (3.81 pJ a cycle while waiting, 3.98 pJ while counting, weighted by the counting cycles of the window).

| Figure | tt | ss | ff | Bench | Limit |
|---|---|---|---|---|---|
| Code of a 6 fC event, 0 and 100 pA, BL = 16, SLOPE = 8 | 221, 222 | 233, 233 | 210, 211 | channel | 194 to 254 |
| Hit to valid code, 6 fC, 100 pA | 10.97 us | 11.19 us | 10.75 us | channel | 12 us at ss |
| Forced conversion, untrimmed | 8 | 8 | 8 | channel | 8 ± 3 after trim |
| Idle threshold above the held baseline | 5.03 codes | 5.31 codes | 4.83 codes | channel | |
| 0.08 fC fires, 0.15 fC fires | no, yes | no, yes | no, not always | threshold | no, yes |
| BUSY falls after a conversion | 0.54 us | 0.54 us | 0.54 us | channel | |
| Untrimmed pedestal, fractional | 7.75 | 7.50 | 7.93 | trimmed | 1.5 to 15 (BL range) |
| Untrimmed gain | 35.78 codes/fC | 37.59 codes/fC | 33.91 codes/fC | trimmed | 32.76 to 38.70 (SLOPE range) |
| ENC, 10 pF, 100 pA, .noise estimate | 241 e | 225 e | 264 e | noise | 250 e rms |
| Held-peak INL, 0.25 to 6 fC | 0.39% | 0.25% | 0.22% | linearity | 1% |
| Held gain | 98.1 mV/fC | 93.7 mV/fC | 104.0 mV/fC | linearity | |
| Peak time, 0.25 and 6 fC | 1.163, 1.160 us | 1.293, 1.287 us | 1.048, 1.052 us | linearity | |
| Baseline shift 11 us after 6 fC | -0.01 code | -0.03 code | 0.02 code | shaper | 0.5 code |
| Holder time constant | 118.5 us | 105.2 us | 125.8 us | shaper | |
| CSA A0 times beta | 457 | 500 | 344 | loop_csa | 100 |
| CSA loop phase margin | 85.2 deg | 85.3 deg | 85.0 deg | loop_csa | 60 deg |
| Shaper loops, least phase margin | 85.2 deg | 86.0 deg | 84.1 deg | loop_shaper | 45 deg |
| Peak hold loop phase margin, channel loads and source | 50.7 deg | 52.6 deg | 47.8 deg | loop_hold | 45 deg |
| Held node undershoot after an ordinary hold, after twice full scale | 328, 324 mV | 362, 368 mV | 287, 284 mV | hold | |
| Return within 1 mV after twice full scale | 0.62 us | 0.71 us | 0.57 us | hold | |
| VRST buffer phase margin | 76.3 deg | 76.8 deg | 75.6 deg | loop_ramp | 45 deg |
| Comparator delay on the ramp | 39.3 ns | 36.7 to 36.8 ns | 41.4 to 41.5 ns | comparator | 30 to 50 ns |
| SLOPE step | 1.500% | 1.503% | 1.496% | ramp | 1.38% to 1.62% |
| CSA settled after power-up, after a stall | 0.74, 0.72 ms | 0.76, 0.73 ms | 0.75, 0.73 ms | startup | 2 ms |
| Shaper at its baseline after power-up, after a stall | 9.1, 9.2 ms | 10.1, 10.2 ms | 7.7, 7.8 ms | startup | 20 ms |
| Power from both supplies and the references | 2.59 mW | | | power | 3 mW |

Against the same run with the schematic core (commit 2b711c7) the drawn core lowers the CSA's A0 times beta by about 9%, moves the codes by one or two and the ENC by up to 6 e, and moves the gains, peak times and delays by under 0.6%. The ENC meets 250 e rms at tt_3v3_27c and ss_3v0_m20c, and fails at ff_3v6_70c and at 70 C with a 3.0 V supply for typical, slow and fast transistors. The stretch goal of 160 e is met nowhere. The gain and pedestal after trim, the model's agreement and the mismatch rows after trim need the real-number model and its trim procedure, which are not built yet. Every row not met and every part not built yet stands in `signoff/pending` with its reason, and CI prints that list.

Over the six locked mismatch samples at tt the untrimmed pedestal is 4.03 to 8.50 codes and the untrimmed gain 35.31 to 35.77 codes/fC (trimmed bench, same run), each with at least two steps of BL and SLOPE to spare. The extracted core lists its devices in another order than the schematic, and each sample draws its devices in netlist order, so these six are other chips than those of the earlier runs. Over them the untrimmed gain's sigma is 0.53%, inside the project's 1.25%, and the untrimmed pedestal's is 1.63 codes against 1.5 (spread bench, same run), which stands in `signoff/pending`. The thirty-sample run of `make spread` at commit 681d355, with the drawn core, gives 1.53 codes and 1.14% (doc/mismatch.rst, section 9): the gain now meets its budget and the pedestal misses it by 2%. Before the core was drawn the same run gave 1.23 codes and 1.40% at commit 3d7b599, and 1.61 codes and 1.32% at commit 6c637c4, on other draws. The one-device split of `make split` gives the pole-zero path and the first stage's DC feedback 0.75% of the gain sigma and the shaper's later stages and the peak hold about 1.0% (doc/mismatch.rst, section 8).

The idle threshold rose by about a code from the 4.0 to 4.4 codes of the earlier circuits. The two searches of the transistor benches quantise it to whole cycles, and the fractional phase of the crossing moved with the reset level. At ff_3v6_70c 0.15 fC does not always start a conversion, although the threshold bench's single case fired there in the run above (Design notes, section Channel, entry Idle threshold a code higher). The robust search of the plan (half-cycle release on every other search) and a re-centred OFFSET are still to come with the control's review findings.

After power-up the CSA settles within about 0.75 ms, and the shaper output reaches its baseline within about 10 ms at the corners (same run) and 11.5 ms at the slowest point found, slow transistors with slow passives at 70 C and 3.0 V (the crossings of `make crossings` at commit 681d355, doc/crossings.rst), because the baseline holder's capacitor starts empty. A stalled CSA with an empty holder recovers as fast, since a small clamp holds the shaper output below the peak hold's input limit. The control waits 20 ms after reset (START_CYCLES) before its first search. Each block's shortest bench meets its rows at the crossings of the specified ranges, except the ENC, which fails at the 70 C, 3.0 V crossings. At the cold fast crossing with slow passives the start-up bench now runs with a tighter truncation tolerance (doc/crossings.rst, section 4).

## 3 Layout of the CSA core

The charge amplifier's core (input device, cascodes, folding sink and load, feedback MOS and its replica, start-up clamp, Cf and Cinj) is drawn by one Magic script, `layout/csa_core.tcl`, which places the kit's device generators and draws straight wires between them. Its bias network (`csa_bias`) is a separate leaf that is not drawn. The picture below is written by `scripts/layout_png.py` (`make picture`) from the script's GDS.

![Drawn CSA core](doc/csa_layout.png)

The devices stand in one row under a channel of metal4 tracks, one a net, which metal3 risers join to each device's pins. The input device is four segments of 18 fingers with a tap column on either side of each (the latch-up rules LU.a and LU.b allow 20 um from any part of the active area to a tie of its well) and a two-finger dummy at each end. A device whose two tap columns stand more than 36 um apart (the feedback MOS, the folding sink and its cascode) also has a tie strip along its gate bar. Cf and Cinj are cap_cmim units side by side in the middle of a three-by-four array whose other ten units are dummies on VSS. IN and FB run at the two ends of the channel, since any wiring between them adds to Cf. Magic's extraction of the core at commit 8b5ce0c leaves 3.5 fF from IN to FB, so Cf is drawn at 5.45 um against Cinj's 5.65 um and the feedback capacitance stays at Cinj's 48.8 fF (typical). The core is 519.3 um by 72.5 um, 37622 um2 (signoff's area figure in the whole CI runs at 8b5ce0c and at 82d23b7, after the tie strips).

`signoff/csa.toml` signs the core off alone: the kit's KLayout DRC decks, LVS by Magic and netgen against the schematic, and the loop row on the extracted core, with the bias network and the loop's loads as schematics. The netlist that every bench simulates is the project's own extraction: Magic extracts the core flat with capacitance only, and `scripts/merge_fingers.py` merges each device's parallel fingers into one multi-finger device as the schematic draws it, so that a device's mismatch is drawn for its whole area and the DC solve finds the schematic's operating point (doc/design_notes.rst, Layout of the CSA core). signoff checks that this netlist matches the schematic and holds at least half of Magic's own capacitance.

## 4 Running it

The main job converts one 6 fC event through the whole channel at typical, with the control running in d_cosim:

    make channel

The tests build everything (leaf netlists with xschem, the CSA core's layout and extraction with Magic, the control in Icarus and Verilator and as sg13g2_stdcell cells with Yosys), run the known-answer tests of the project's measurement code, measure the drawn core's latch-up reach (`make reach`), run the sign-off on each configuration in `signoff/`, and print the open items:

    make test

The project needs `signoff`, its sign-off command, on the PATH, with xschem, Magic, ngspice, Icarus Verilog, Verilator, Yosys, the OpenROAD flow, the IHP SG13G2 kit under `$PDK_ROOT` and a Python with KLayout's module as `$PYTHON_EXE` (python3 where it is not set). CI runs `.ci/run`, which checks for them, installs KLayout's module from PyPI where that Python lacks it, and calls `make test`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is an open item of `signoff/pending`.

The known-answer tests (`make check`, `tests/run.py` with its cases in `tests/cases/`) run the benches' shared measurement scripts in `bench/measure/` (ENC, INL, Tian loop margin, worst of a set, settling, code reading), the power sum, the spread table, the extraction's finger merger and the tie reach (`scripts/tie_reach.py`, on small layouts that the tests write from `tests/cases/*.rects`) on inputs with known answers, and check that a missing or garbled input fails.

The mismatch spread before trim is run outside CI over thirty fixed-seed samples at tt, and printed sample by sample with its mean and sigma (doc/mismatch.rst):

    make spread

The one-device split of the pole-zero path and the first shaper stage's DC feedback (a 1 mV gate step on one device at a time at tt, scaled by the kit's matching) runs outside CI as well:

    make split

Each block's shortest bench runs once at the crossings of the specified ranges (doc/crossings.rst), outside CI:

    make crossings

## 5 Run time

The whole run of `.ci/run` on a clean clone of commit 8b5ce0c, with an empty HOME and no other work on the machine, took 17 minutes 50 seconds of wall time on the 8 hardware threads of this machine on 2026-12-24, of which the channel's sign-off took 1027 s in its benches, and 126 minutes of user CPU time. That is inside the 180 CPU minutes that keep a machine with 2 cores inside CI's 120 minutes. The whole-channel decks (channel and threshold) are 47% of it. The drawn core's own configuration (layout, DRC, LVS, its loop row and its planted fault) adds under a minute, and the extracted core with its fingers merged left the benches' time as it was. Two later whole runs on clean clones, of commit 7cbc564 and of commit 5c447df (documents and a tidy of the layout script that leaves its netlist as it was), gave the same figures and verdicts in 123 and 142 minutes of user CPU, so the same run varies by about 15% on this machine. The whole run on a clean clone of commit 82d23b7, after the tie strips of the folding sink and its cascode were added to the drawn core, took 24 minutes 15 seconds of wall time and 175 minutes of user CPU time on 2026-12-25, with the same verdicts and the same failing figures of the pending rows (ENC 224.8 to 263.9 e rms, pedestal sigma 1.63 codes). A second whole run on a clean clone of commit 563e9f8, which changes only the tests' code and documents, took 26 minutes 49 seconds and 183 minutes of user CPU time on the same day, 3 minutes over the 180, with the same verdicts. In that run the channel, threshold and trimmed benches took 1.38, 1.58 and 1.47 times their minutes in the table below. Paired runs of the threshold and startup benches at tt (`signoff sim`), with the cores of b896a3e and 82d23b7 side by side on the idle machine, gave the core with the tie strips 1% to 10% more CPU time, and the same bench varied by up to 37% from one pair to the next. A third whole run on a clean clone of commit 0fcac96 (documents only) took 20 minutes 35 seconds and 143 minutes of user CPU time the same day, with the same verdicts. Most of the spread is therefore the machine's speed from run to run, a few percent may be the tie strips' capacitance, and the same whole run measures 143 to 183 CPU minutes here, about the 180 and once over it.

The table below gives the time of each bench in that run, as the sum over its runs of the time from each run's deck to the last line of its log (for power and flow, to the command's log). The machine has 8 hardware threads, most were busy for most of the run, and with two threads to a core a run takes longer than it would alone, so these are upper figures. The power bench runs its two decks at once, so its CPU time is about twice the figure given. The whole-channel decks use trap at a tolerance of 1e-3 and the KLU solver, and the trimmed bench is a chain driven by the control's sequence, which together cut the sign-off from about six CPU hours (doc/design_notes.rst).

| Bench | Runs | Simulated | Minutes in the run | Plan's allotment |
|---|---|---|---|---|
| channel, whole channel with d_cosim | 6 | 23 us | 49.5 (7.8 to 9.1 a run) | 50 |
| threshold, whole channel | 3 | 11 us | 10.0 (3.1 to 3.5 a run) | 30 |
| trimmed, chain on the control's sequence | 9 | 52.1 us | 18.6 | 27 |
| power, channel and control at transistor level | 1 | 22.5 us and 630 ns | 16.5 | 16 |
| flow, OpenROAD to routing | 1 | | 9.3 | 10 |
| spread, short chain, six samples | 6 | 18.6 us | 8.9 | |
| linearity | 3 | 66 us of the chain | 3.0 | |
| startup, two front ends | 3 | 50 ms | 2.9 | |
| shaper | 3 | | 2.0 | |
| noise | 3 | .noise and 7 us | 1.0 | |
| ramp, loops, hold, comparator, level_up, baseline_dac, logic | 28 | | 3.4 | |
| Total | 66 | | 125.1 | 160 |

## 6 Pins

The macro has the pins below. Logic pins swing between VSS and VDDD, and analog pins are referred to VSS.

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VSS | supply | 0 V | common ground and substrate |
| IN | in | analog | strip input, positive charge (holes) |
| INJ | in | analog | test-pulse input, a step of Q/Cinj (Cinj = 48.8 fF, typical) |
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

## 7 Operation

The conversion control (`rtl/conversion_control.sv`) runs on CLK. CMP and FORCE pass through two-flop synchronisers, and BL and SLOPE are sampled so that a change of either restarts the settle. Its states are listed below.

| State | Outputs | Next |
|---|---|---|
| SETTLE | peak hold tracking, ramp stopped, BUSY | after START_CYCLES from reset or SETTLE_CYCLES from a trim change, to SEARCH |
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
| START_CYCLES | 1000000 (20 ms, the holder charging from empty, 11.5 ms at the slowest point found, with 74% margin) | 0 |
| SETTLE_CYCLES | 44000 (0.88 ms, five holder time constants at the slowest point found, 172.6 us) | 0 |
| REFRESH_CYCLES | 50000 (1 ms) | 2000 (40 us) |
| SPREAD, OFFSET | 8, 3 | 8, 3 |
| RESET_TIMEOUT, SEARCH_TIMEOUT | 64, 64 | 64, 64 |
| ARM_CYCLES | 4 | 4 |

## 8 Trim

BL moves the baseline holder's target by half a code a step, and SLOPE sets the ramp current to 1 + (SLOPE - 8) x 1.5% of nominal, which covers -12% to +10.5%. The step is bounded by the gain row: half a step at the lowest setting, with the step's DNL and the model's gain error, must stay inside 1.5%. The pedestal is found with forced conversions by a binary search of BL, in which a code of 0 counts as below target, and SLOPE is chosen from 1 fC and 5 fC injections so that (C5 - C1)/4 is closest to 36. After reset the control waits START_CYCLES, the holder charging from an empty capacitor at the slowest point of the range, and after every change of BL or SLOPE it waits SETTLE_CYCLES, five of the holder's slowest time constants, so the first FORCE after reset needs a time-out above 20 ms and each later one above 0.88 ms. Every step waits for VALID with a time-out and one retry. The procedure on the real-number model is not built yet.

## 9 Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics (csa, csa_bias, gm_resistor, shaper, baseline_dac, peak_hold, ramp, comparator, bias, level_up) |
| layout/ | Magic script of the drawn CSA core |
| spice/ | hand-written levels above the leaves: front_end, channel_core and the channel macro |
| rtl/ | conversion control, its synthesis script and the Verilator run |
| bench/ | ngspice benches, the logic bench and the control's bench settings |
| scripts/ | power, logic and flow benches, the gate netlist to SPICE writer, the loop opener, the spread table, the finger merger of the extraction, the tie reach of the drawn core, the layout picture and the crossings run |
| flow/ | OpenROAD flow configuration and constraints of the control |
| signoff/ | locked limits, configuration and open items |
| bench/measure/ | measurement scripts that the benches source (ENC, INL, loop margin, worst of a set, settling, code) |
| tests/ | known-answer tests of the measurement code, with their cases in tests/cases/ |
| doc/ | design notes, the review table, the mismatch spread, the crossings and the layout picture |
