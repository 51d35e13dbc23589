# skilo

skilo is a fractional-N local oscillator for the L-band (1452 to 1492 MHz) front end of a DAB receiver, built on SKY130 at 1.8 V. An NP-core LC oscillator without a tail source runs at 2904 to 2984 MHz from a 1.5 V on-chip regulator. A CML divide-by-two gives I and Q, and CML buffers drive the mixer. The divide-by-two also feeds a TSPC multi-modulus divider, which closes the loop to a 96 MHz reference through a tri-state detector, a cascode charge pump and a third-order passive filter. A third-order MASH modulator with 20-bit accumulators sets the ratio every reference cycle, so the step at the oscillator is 183 Hz.

The oscillator gain is kept flat across the bank with Kvco compensation. The bank's three MSBs are thermometer-decoded into seven segments, and each segment also switches an extra nfet_01v8 varactor, so the gain at the locked frequency moves little as capacitance is added.

```
 vref --> ldo -- vreg 1.5 V ---------------+--------------+
                                           |              |
 ref --> pfd --> pump --> filt -- vctrl --> vco+bank+coil --> div2 --> buf --> lo_i, lo_q (200 fF each)
          ^ clrb                            ^              |
          | fdiv                            | t[6:0] b[2:0]| I
          +-------- mmd <-- c2c <-----------+--------------+
                     ^ m, a                 |
 sclk sen sdi --> skilo_ctrl (registers, sequencer, band search, lock detect, MASH) --> sdo, lock
```

## Controller

skilo_ctrl is synthesisable SystemVerilog. It holds a 3-wire register port, the start-up sequencer, the binary band search, lock and loss-of-lock detection, the MASH modulator and the thermometer decoder. The sequencer and search run on ref, and the modulator runs on fdiv.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | ctrl | en, search_en, mash_en, dither_en, manual_band (bits 0 to 4) | 0, 1, 1, 1, 0 | operating mode |
| 1 | nint | 5 | 15 | integer part of the ratio |
| 2 to 4 | frac | 20 | 349525 | fraction, taken when the low byte (4) is written |
| 5 | icp | 3 | 1 | pump current code |
| 6 | band | 6 | 32 | manual band, search result on read |
| 7 | status | lock, lol, search_done, search_fail, vlo, vhi (bits 0 to 5) | read only | lol clears on a ctrl write or a status read |

A frame is 16 bits, MSB first, sampled on sclk rising edges while sen is high: a read flag, 7 address bits and 8 data bits. The port is sampled on ref, so sclk must stay below about 20 MHz.

After a write of ctrl.en the sequencer enables the regulator, waits 256 reference cycles, releases the divider reset and holds vctrl at 0.85 V with the detector cleared. The search sets one bit a step from the MSB, waits 32 cycles and counts fdiv edges over 1024 cycles with the modulator frozen at nint. A bit is kept when nint x count x 2^10 is at least nint x 2^20 + frac - 1536 nint, which is the target 1024 (nint + frac / 2^20) / nint less 1.5 counts. A seventh count at the final code fails the search when it is more than 5 counts from the target. The loop then closes from an aligned start: the clear is released on one reference edge, and hold, the divider reset and the modulator on the next. Lock needs four 1024-cycle windows in a row whose count is within one of 1024 with vctrl inside the pump's window comparators. Once locked, a failed window clears lock, sets lol and, with search_en, starts a new search, and so does any write of nint or frac.

The preset input (tied low in the application) starts a simulation in lock. With preset high at reset release the controller skips the start-up wait and the search, keeps its registers, releases the detector's clear on the first reference edge and hold and the divider reset on the second.

## Results

Every figure below is from the schematic (nothing is drawn yet). They were printed by run ci4, the whole `.ci/run` on a clean clone of commit 74b042f on 2026-12-20, at the corner named (run ci3, on commit 5465e2a, gave the same figures but lock_time 92.71 us at tt, see doc/failures.md). The model figures come from the behavioural loop fitted to transistor runs of the same corner in the same bench. Random jitter and phase noise are not estimated yet.

| Row | Limit | tt | ss_m40 | ff | From |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | at most 2904 | 2726.0 | 2604.5 | 2853.7 | vco bench, transistors |
| range_high, highest frequency (MHz) | at least 2984 | 3250.1 | 3149.9 | 3362.6 | vco bench, transistors |
| code_overlap (%) | at least 25 | 55.5 | 54.7 | 51.5 | vco bench, transistors |
| kvco_flatness, stretch (%) | at most 10 | 3.3 | 7.0 | 2.7 | vco bench, transistors |
| bandwidth_low (MHz) | at least 1.0 | 1.20 | 1.09 | 1.26 | model bench, model |
| bandwidth_high (MHz) | at most 2.0 | 1.33 | 1.25 | 1.45 | model bench, model |
| peaking, stretch (dB) | at most 1.5 | 0.97 | 0.99 | 1.08 | model bench, model |
| lock_time, lock from reset (us) | at most 100 | 92.8 | 93.7 | 91.5 | model bench, model |
| model_settled | 1 | 1 | 1 | 1 | model bench, model oscillator and dividers with the transistor detector, pump and filter |
| pump_mismatch, mean +- 3 sigma of 30 samples (%) | within +-5 | -1.0 to 1.7 | -1.4 to 1.6 | 0.5 to 1.7 | pump bench, transistors |
| divider_ratios, wrong periods over 12 to 19 | 0 | 0 | 0 | 0 | mmd bench, transistors |
| lock_tt, ten cycles from lock on transistors | 1 | 1 | | | loop bench, transistors |
| lock_corners | 1 | 1 | 1 | 1 | loop bench, transistors |
| model_agreement (%) | at most 20 | 15.8 | 11.6 | 17.1 | loop bench, model against transistors |
| power (mW) | at most 50 | 25.5 | | | loop bench, transistors |
| logic_bench, failed checks | 0 | 0 | | | logic bench, RTL in Verilator |
| logic_cases | at least 5 | 18 | | | logic bench, RTL in Verilator |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench, RTL in Icarus |
| jitter, ref_spur, supply_spur, frac_spur, flow rows | | not built | | | see signoff/pending |

### Closed loop on transistors

The loop bench runs two closed-loop transistor runs side by side from preset, one with a 100 ps late reference from the fourth cycle, each over 3 warm-up and 25 measured cycles at reltol 1e-3 and trtol 7 (ngspice would set trtol 1 because XSPICE devices are present; ci4 at trtol 7 gave the same lock and agreement figures as ci1 at trtol 1 at every corner). The detector starts cleared, and the reference edges are placed so that the divider lags them by the offset of the model's settled run at that corner. In ci4 every divider period of the ten lock cycles held the ratio the modulator asked at every corner, and the step run's vctrl ended 14.1, 13.1 and 16.0 mV below the base run (tt, ss_m40, ff), the right sign for a late reference. The base run's vctrl, sampled once a cycle and averaged over four cycles, stayed within 14.3, 16.2 and 19.2 mV of its start (the bound is 25 mV). Node A moved -8.2, -1.3 and +10.7 mV across the release of hold. Each transistor run took 615 to 636 s of CPU in ci3 and 745 to 778 s in ci4, against 780 to 850 s at trtol 1 in ci1; a run's CPU time grows with the machine's load.

The agreement compares the two step responses, step run less base run, sampled once a reference cycle as the mean of vctrl over 2 ns ending 0.5 ns before each reference edge, and divides the worst difference by the transistors' peak. CI measures it over 25 cycles. `make loop-long CORNER=tt` runs the finer pair, 40 measured cycles at reltol 1e-4, which gave locked 1, a 13.2 mV drift and 15.9 % agreement at about 31 minutes of CPU a run.

### Lock from reset

The model bench writes ctrl = 0x0f through the serial port at 10 MHz with preset low, and runs the start-up, the search and the settling to 1 kHz at the LO, judged over 8 us windows of the LO phase.

| Corner | lock_time_us | Band chosen | Settled vctrl (V) | Write, start-up, search, settling (us) | lock output (us) |
|---|---|---|---|---|---|
| tt | 92.8 | 33 | 0.876 | 1.6, 2.7, 77.5, 11.0 | 124.7 |
| ss_m40 | 93.7 | 20 | 0.928 | 1.6, 2.7, 77.5, 11.9 | 124.7 |
| ff | 91.5 | 50 | 0.815 | 1.6, 2.7, 77.5, 9.7 | 124.7 |

The margin is 6 to 9 us. The plan's first remedy, should it shrink, is a 512-cycle count for the early search steps.

The settling run (model_settled) keeps the model's dividers and takes the detector, pump and filter as transistors. It starts from preset, and the reference steps 2 ns late one cycle after the divider's release. Its oscillator is XSPICE's controlled digital oscillator, fitted as lo.va is and tabulated every 5 mV at the preset code, and the LO phase is read from its edges; ngspice runs it at trtol 2. The LO error is judged as in the lock from reset, over 8 us windows, and must stay within 1 kHz for 2 us of window centres. In ci4 it settled at 11.7, 13.2 and 10.9 us (tt, ss_m40, ff) and held 4.1, 2.6 and 4.9 us to the end of the 1900-cycle run, ending 673, 14 and 559 Hz low. The run took 1519 to 1647 s of CPU a corner in ci3 and 1819 to 1925 s in ci4. doc/failures.md gives the steps from the first settling run (lo.va at trtol 1, 4 us windows, 35 to 40 minutes of CPU) and why trtol 3 and 7 and 4 us windows were not taken.

### Controller and crossings

The logic bench closes skilo_ctrl around a behavioural loop whose oscillator table is a vco bench run at tt (tests/cases/logic_vco_tt.txt), with the plan's pump and filter. Its 18 cases and 293 checks cover lock from reset at 1452, 1472 and 1492 MHz, channels either side of a code boundary, both ends of the bank inside and outside reach, a retune, vctrl forced to each rail, a calibration that cannot succeed, the preset start, manual band, an unused address and a frac word written in part. A reset test in Icarus counts unknown outputs.

Every block's bench was also run once at six crossings of supply, temperature and passives (`make crossings`). All rows held. The figures and the thin margins are in doc/crossings.md.

### CI time

Runs ci3 and ci4 took 3585 and 3752 s, about an hour, on this 8-core machine, against the 45 minutes that CI is allowed: 82 and 93 s of set-up, build and tests, 1825 and 2056 s for the specification and 1677 and 1602 s for the faults, which signoff runs after the specification. Both halves wait on the model bench: the specification on its run at ss_m40, and the faults on the pump fault, which runs the whole model bench again at every corner (it read bw_max 2.14 to 2.63 MHz, caught). Most of the model bench is the settling run, 1900 reference cycles of the transistor detector and pump at about 0.8 s of CPU a cycle under the full load. Since run ci1 (about 110 minutes of sign-off, the pump fault cut at signoff's limit) the settling run has moved from lo.va at trtol 1 to the digital oscillator at trtol 2, the loop pair to trtol 7, and the fit's runs go side by side, and CI signs off on nine cores, three for each fault, with patience = 2. The last landed run before these changes took 82 minutes. The landed run of the change before took 4026 s. A third attempt, a tolerance scan of the settling run, found at most a quarter of its CPU one step short of cycle slips, and the run's length is set by the filter's 1.9 us R1 C1 tail, so ci_time stands in signoff/pending as out of reach with the present filter, after three recorded attempts; doc/failures.md lists what was tried.

## Plots

The plots in doc/plots were drawn by `python3 scripts/plots.py build/signoff/skilo/spec doc/plots` from run ci3, all schematic.

| Plot | What it shows |
|---|---|
| doc/plots/tuning.png | each code's range over vctrl 0.5 to 1.2 V at the three corners, vco bench (transistors) |
| doc/plots/lock.png | vctrl during the lock from reset at the three corners (model) |
| doc/plots/settling.png | vctrl of the settling run after the 2 ns reference step (model oscillator and dividers, transistor detector, pump and filter) |
| doc/plots/step_tt.png | the step run less the base run at tt, transistors against the model, raw (shaded) and as the mean of each reference cycle |

## Use

On a fresh machine, beside the sign-off tool:

```
make loop CORNER=tt     # netlist the xschem top and run the closed loop on transistors
make test               # the project's own tests of its measurements and logic
```

`make bench BLOCK=vco CORNER=ss_m40` runs one block's bench (vco, bank, pump, pfd, mmd, ldo or buf), and `make model CORNER=ff` fits the behavioural loop to that corner and runs it. `make logic` runs the controller's self-checking bench and reset test, `make loop-long CORNER=tt` the finer transistor pair, and `make -j2 crossings` every block bench at the crossings. `make budget`, `make bank-gds` and `make datasheet` are not built yet.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, Tcl 8.6 with tcltest, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Python and Debian packages it needs.

## Sign-off

`signoff run signoff/skilo.toml` judges every row of the specification at the corners tt, ss_m40 and ff. Only its last line SIGNOFF PASS means signed off. What is not met yet is listed, with its reason and best figure, in `signoff/pending`, which CI prints, and while that list has a row the verdict is at best SIGNOFF OPEN.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| xschem/ | the top schematic skilo.sch and the block symbols |
| benches/ | ngspice decks, one a block |
| rtl/ | skilo_ctrl in SystemVerilog and its co-simulation wrapper |
| model/ | the behavioural loop: Verilog-A oscillator and XSPICE parts |
| scripts/ | the loop, model and logic benches, post-processing, and the measurement library in scripts/lib |
| tests/ | tcltest files, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design failures, crossings |
