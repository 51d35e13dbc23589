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

## Bank layout

The capacitor and varactor bank is the one block drawn. scripts/bank_layout.tcl, a Magic script of about 360 lines, places the kit's own device generators (MIM capacitors, nfet and pfet, res_high_po) and wires them itself, and `make bank-gds` writes build/gds/bank.gds. Each row holds one bit: the P and N tank capacitors sit mirrored against their switch, the plate pulls under the plates, and the switch is an array of three-finger units, so a bit's plate wiring scales with its size. The seven segment rows are identical and lie in code order alternately below and above the three binary rows. The tank buses run 3.6 um wide on metal 4 along the rows, with the varactor gate trunks beneath them. The bank is 82.2 by 234.4 um.

signoff/bank.toml checks the layout alone: zero DRC errors in Magic and in the kit's KLayout deck, an LVS match by Netgen (142 devices), a capacitance-only extraction (1346 fF of wiring), and the carry row. carry_step bounds the capacitance step at each of the seven segment carries (codes 7 to 8 up to 55 to 56) against the mean binary step, at most 0.5 LSB at 2.94 GHz and 0.85 V. The plate pulls are the same minimum devices in every bit, so they are a larger share of a small bit, and the binary bits' capacitors are drawn 1.8 % longer a side to make up for it. The planted layout fault draws the segment capacitors at the binary bit 2 size, and LVS catches it.

Every bench of signoff/skilo.toml that holds the bank simulates its extracted layout. Code 0 carries about 100 fF more than the schematic did, so the band sits 90 to 105 MHz lower and the oscillator gain 7 to 8 % lower, and the loop locks about eight codes lower (25 at tt instead of 33). The range and bandwidth rows still hold at the sign-off corners (table below). doc/failures.md gives the floor plans tried.

## Results

The figures below were printed by run ci6, the whole `.ci/run` on a clean clone of commit c6eaa44 on 2026-12-21, at the corner named. The bank is simulated as its extracted layout (capacitance only) in every bench that holds it, and every other block as its schematic. The model figures come from the behavioural loop fitted to transistor runs of the same corner in the same bench. Random jitter and phase noise are not estimated yet.

| Row | Limit | tt | ss_m40 | ff | From |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | at most 2904 | 2687.4 | 2568.2 | 2810.1 | vco bench, transistors, extracted bank |
| range_high, highest frequency (MHz) | at least 2984 | 3153.8 | 3062.2 | 3257.5 | vco bench, transistors, extracted bank |
| code_overlap (%) | at least 25 | 55.9 | 55.6 | 55.9 | vco bench, transistors, extracted bank |
| kvco_flatness, stretch (%) | at most 10 | 2.9 | 7.3 | 2.5 | vco bench, transistors, extracted bank |
| bandwidth_low (MHz) | at least 1.0 | 1.13 | 1.05 | 1.16 | model bench, model fitted on the extracted bank |
| bandwidth_high (MHz) | at most 2.0 | 1.21 | 1.22 | 1.31 | model bench, model fitted on the extracted bank |
| peaking, stretch (dB) | at most 1.5 | 0.98 | 0.93 | 1.12 | model bench, model |
| lock_time, lock from reset (us) | at most 100 | 93.2 | 94.5 | 91.5 | model bench, model |
| model_settled | 1 | 1 | 1 | 1 | model bench, model oscillator and dividers with the transistor detector, pump and filter |
| supply_spur, 10 mV at 10 MHz on the rail (dBc) | at most -40 | -56.1 | -54.2 | -56.6 | ripple bench, transistors, extracted bank |
| pump_mismatch, mean +- 3 sigma of 30 samples (%) | within +-5 | -1.0 to 1.7 | -1.4 to 1.6 | 0.5 to 1.7 | pump bench, transistors |
| divider_ratios, wrong periods over 12 to 19 | 0 | 0 | 0 | 0 | mmd bench, transistors |
| lock_tt, ten cycles from lock on transistors | 1 | 1 | | | loop bench, transistors, extracted bank |
| lock_corners | 1 | 1 | 1 | 1 | loop bench, transistors, extracted bank |
| model_agreement (%) | at most 20 | 14.1 | 11.1 | 16.3 | loop bench, model against transistors |
| power (mW) | at most 50 | 25.5 | | | loop bench, transistors |
| logic_bench, failed checks | 0 | 0 | | | logic bench, RTL in Verilator |
| logic_cases | at least 5 | 18 | | | logic bench, RTL in Verilator |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench, RTL in Icarus |
| carry_step (LSB), signoff/bank.toml | at most 0.5 | 0.008 | 0.177 | 0.200 | bank bench, extracted bank |
| jitter, ref_spur, frac_spur, flow rows | | not built | | | see signoff/pending |

The run's verdicts were SIGNOFF OPEN for signoff/skilo.toml (17 of 22 specification items passed, everything failing on the pending list) and SIGNOFF PASS for signoff/bank.toml. Against run ci4, on the schematic bank, the band sits 90 to 105 MHz lower, the least bandwidth is 1.05 MHz at ss_m40 against 1.09, and the loop locks about eight codes lower.

### Supply sideband

The ripple bench holds the regulator, oscillator, bank, coil, divide-by-two, converter and LO buffers as transistors, with 200 fF on each LO port, and puts 10 mV peak at 10 MHz on the 1.8 V rail through 0.2 ohm. The sideband comes from the LO's phase, fitted to the rising zero crossings of I and Q over the last two 10 MHz periods of a 350 ns run (5 MHz resolution), and the larger of the two ports is taken. A second run moves the ripple to the bandgap source so that only vreg moves the oscillator, which gives the pushing. The varactor gates of the core and the bank take their bias from vreg through a 0.84 MHz low-pass.

| Corner | spur_dbc | Pushing at vreg (MHz/V, oscillator) | Regulator rejection at 10 MHz (dB) | Oscillator (MHz, code 33) |
|---|---|---|---|---|
| tt | -56.1 | -115.5 | 27.6 | 2881.4 |
| ss_m40 | -54.2 | -119.9 | 26.3 | 2776.1 |
| ff | -56.6 | -113.1 | 27.3 | 2998.1 |

The bench took 1424 to 1497 s of CPU a corner under the CI load (486 to 513 s alone). It also ran at the six crossings, where the worst figure is -50.0 dBc at sf_lv (doc/crossings.md).

### Closed loop on transistors

The loop bench runs two closed-loop transistor runs side by side from preset, one with a 100 ps late reference from the fourth cycle, each over 3 warm-up and 25 measured cycles at reltol 1e-3 and trtol 7 (ngspice would set trtol 1 because XSPICE devices are present; ci4 at trtol 7 gave the same lock and agreement figures as ci1 at trtol 1 at every corner). The detector starts cleared, and the reference edges are placed so that the divider lags them by the offset of the model's settled run at that corner. In ci6, on the extracted bank, every divider period of the ten lock cycles held the ratio the modulator asked at every corner, and the step run's vctrl ended 14.2, 13.2 and 15.9 mV below the base run (tt, ss_m40, ff), the right sign for a late reference. The base run's vctrl, sampled once a cycle and averaged over four cycles, stayed within 13.2, 17.2 and 18.2 mV of its start (the bound is 25 mV). Node A moved -26.4, -1.6 and -23.9 mV across the release of hold, against -8.2, -1.3 and +10.7 mV on the schematic bank in ci4: the loop now starts near 0.95 V at tt and 0.90 V at ff, further from the 0.85 V towards which hold drives node A. Each transistor run took 1146 to 1212 s of CPU in ci6 under the heavier load of the ripple bench and the bank's sign-off beside it, against 745 to 778 s in ci4.

The agreement compares the two step responses, step run less base run, sampled once a reference cycle as the mean of vctrl over 2 ns ending 0.5 ns before each reference edge, and divides the worst difference by the transistors' peak. CI measures it over 25 cycles. `make loop-long CORNER=tt` runs the finer pair, 40 measured cycles at reltol 1e-4, which gave locked 1, a 13.2 mV drift and 15.9 % agreement at about 31 minutes of CPU a run.

### Lock from reset

The model bench writes ctrl = 0x0f through the serial port at 10 MHz with preset low, and runs the start-up, the search and the settling to 1 kHz at the LO, judged over 8 us windows of the LO phase.

| Corner | lock_time_us | Band chosen | Settled vctrl (V) | Write, start-up, search, settling (us) | lock output (us) |
|---|---|---|---|---|---|
| tt | 93.2 | 25 | 0.946 | 1.6, 2.7, 77.5, 11.4 | 124.7 |
| ss_m40 | 94.5 | 12 | 0.944 | 1.6, 2.7, 77.5, 12.7 | 124.7 |
| ff | 91.5 | 42 | 0.905 | 1.6, 2.7, 77.5, 9.8 | 124.7 |

The figures are from run ci6, on the extracted bank. The margin is 5.5 to 8.5 us. The plan's first remedy, should it shrink, is a 512-cycle count for the early search steps.

The settling run (model_settled) keeps the model's dividers and takes the detector, pump and filter as transistors. It starts from preset, and the reference steps 2 ns late one cycle after the divider's release. Its oscillator is XSPICE's controlled digital oscillator, fitted as lo.va is and tabulated every 5 mV at the preset code, and the LO phase is read from its edges; ngspice runs it at trtol 2. The LO error is judged as in the lock from reset, over 8 us windows, and must stay within 1 kHz for 2 us of window centres. In ci6 it settled at 11.75, 11.79 and 10.54 us (tt, ss_m40, ff) and held 4.0, 4.0 and 5.3 us to the end of the 1900-cycle run, ending 426, 136 and 612 Hz low. The run took 2786 to 2900 s of CPU a corner under the load of ci6, 1301 to 1413 s in scratch runs of the same cells with three model benches alone on the machine, and 1819 to 1925 s in ci4. doc/failures.md gives the steps from the first settling run (lo.va at trtol 1, 4 us windows, 35 to 40 minutes of CPU) and why trtol 3 and 7 and 4 us windows were not taken.

### Controller and crossings

The logic bench closes skilo_ctrl around a behavioural loop whose oscillator table is a vco bench run at tt (tests/cases/logic_vco_tt.txt), with the plan's pump and filter. Its 18 cases and 293 checks cover lock from reset at 1452, 1472 and 1492 MHz, channels either side of a code boundary, both ends of the bank inside and outside reach, a retune, vctrl forced to each rail, a calibration that cannot succeed, the preset start, manual band, an unused address and a frac word written in part. A reset test in Icarus counts unknown outputs.

Every block's bench was also run once at six crossings of supply, temperature and passives (`make crossings`) on the schematic bank, and all rows held. On the extracted bank the vco and model benches ran again at ff_passives_high and the ripple bench at all six. There the band's top keeps 0.9 %, and the model's least bandwidth is 0.953 MHz, under the 1.0 MHz of bandwidth_low, which stands in signoff/pending. The figures and the thin margins are in doc/crossings.md.

### CI time

Run ci6 took 5886 s on this 8-core machine, against the 45 minutes that CI is allowed: 118 s of set-up, build and tests, 3879 s for the specification and 1888 s for the faults, which signoff runs after the specification, with the bank's own sign-off beside them (75 s). Runs ci3 and ci4, before the bank was extracted and the ripple bench added, took 3585 and 3752 s. Both halves wait on the model bench: the specification on its settling run, and the faults on the pump fault, which runs the whole model bench again at every corner (in ci6 it read bw_max 2.08 to 2.42 MHz, caught). The settling run is 1900 reference cycles of the transistor detector and pump, and its length is set by the filter's 1.9 us R1 C1 tail. The extracted bank carries 332 device instances and 420 capacitors where the schematic had 142 devices, so every bench that holds it is slower (a loop transistor run took 1146 to 1212 s of CPU in ci6 against 745 to 778 s in ci4, and a model bench 3704 to 3980 s against 2094 to 2131 s), and the ripple bench adds about 1450 s of CPU a corner under load. Since run ci1 the settling run has moved from lo.va at trtol 1 to the digital oscillator at trtol 2, the loop pair to trtol 7, the fit's runs go side by side, and CI signs off on nine cores with patience = 2. A third attempt, a tolerance scan of the settling run, found at most a quarter of its CPU one step short of cycle slips, so ci_time stands in signoff/pending as out of reach with the present filter, after three recorded attempts; doc/failures.md lists what was tried.

## Plots

The plots in doc/plots were drawn by `python3 scripts/plots.py build/signoff/skilo/spec doc/plots` from run ci6, with the bank extracted and the other blocks as schematics, except the layout, which `klayout -zz -r scripts/bank_plot.py` draws from build/gds/bank.gds.

| Plot | What it shows |
|---|---|
| doc/plots/tuning.png | each code's range over vctrl 0.5 to 1.2 V at the three corners, vco bench (transistors) |
| doc/plots/lock.png | vctrl during the lock from reset at the three corners (model) |
| doc/plots/settling.png | vctrl of the settling run after the 2 ns reference step (model oscillator and dividers, transistor detector, pump and filter) |
| doc/plots/step_tt.png | the step run less the base run at tt, transistors against the model, raw (shaded) and as the mean of each reference cycle |
| doc/plots/bank_layout.png | the bank as drawn by scripts/bank_layout.tcl (82.2 by 234.4 um) |

## Use

On a fresh machine, beside the sign-off tool:

```
make loop CORNER=tt     # netlist the xschem top and run the closed loop on transistors
make test               # the project's own tests of its measurements and logic
```

`make bench BLOCK=vco CORNER=ss_m40` runs one block's bench (vco, bank, pump, pfd, mmd, ldo, buf or ripple), and `make model CORNER=ff` fits the behavioural loop to that corner and runs it. `make logic` runs the controller's self-checking bench and reset test, `make loop-long CORNER=tt` the finer transistor pair, and `make -j2 crossings` every block bench at the crossings. `make bank-gds` draws the bank in Magic (build/gds/bank.gds, part of `make build`), and `klayout -zz -r scripts/bank_plot.py` draws doc/plots/bank_layout.png from it. `make budget` and `make datasheet` are not built yet.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout, Tcl 8.6 with tcltest, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Python and Debian packages it needs.

## Sign-off

`signoff run signoff/skilo.toml` judges every row of the specification at the corners tt, ss_m40 and ff, and `signoff run signoff/bank.toml` the drawn bank alone (DRC in Magic and the kit's KLayout deck, LVS by Netgen, extraction and the carry row). CI runs the two side by side. Only its last line SIGNOFF PASS means signed off. What is not met yet is listed, with its reason and best figure, in `signoff/pending`, which CI prints, and while that list has a row the verdict is at best SIGNOFF OPEN.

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
