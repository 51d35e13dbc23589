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

After a write of ctrl.en the sequencer enables the regulator, waits 256 reference cycles, releases the divider reset and holds vctrl at 0.85 V with the detector cleared. The search sets one bit a step from the MSB, waits 32 cycles and counts fdiv edges over 1024 cycles with the modulator frozen at nint. A bit is kept when nint x count x 2^10 is at least nint x 2^20 + frac - 1536 nint, which is the target 1024 (nint + frac / 2^20) / nint less 1.5 counts. A window's count is the real count rounded down or up, by its phase to the divider's edges, so where a code lies close to that threshold the search can end on it or on the code above; the bandwidth rows judge both. A seventh count at the final code fails the search when it is more than 5 counts from the target. The loop then closes from an aligned start: the clear is released on one reference edge, and hold, the divider reset and the modulator on the next. The modulator's enable is preset while the divider is held in reset, so after a search, as at the preset start, it runs from the divider's first edge. Its carry pipeline and ratio register still give nint for its first four periods, 4 frac / 2^20 LO cycles short of the mean ratio, and the divider's first edge comes about 0.6 ns short of the bleed's 1.9 ns offset, so vctrl dips at the close (to about 0.3 V at tt in the model) before the loop takes the phase. Lock needs four 1024-cycle windows in a row whose count is within one of 1024 with vctrl inside the pump's window comparators. Once locked, a failed window clears lock, sets lol and, with search_en, starts a new search, and so does any write of nint or frac.

The preset input (tied low in the application) starts a simulation in lock. With preset high at reset release the controller skips the start-up wait and the search, keeps its registers, releases the detector's clear on the first reference edge and hold and the divider reset on the second.

## Bank layout

The capacitor and varactor bank is the one block drawn. scripts/bank_layout.tcl, a Magic script of about 360 lines, places the kit's own device generators (MIM capacitors, nfet and pfet, res_high_po) and wires them itself, and `make bank-gds` writes build/gds/bank.gds. Each row holds one bit: the P and N tank capacitors sit mirrored against their switch, the plate pulls under the plates, and the switch is an array of three-finger units, so a bit's plate wiring scales with its size. The seven segment rows are identical and lie in code order alternately below and above the three binary rows. The tank buses run 3.6 um wide on metal 4 along the rows, with the varactor gate trunks beneath them. The bank is 82.2 by 234.4 um.

signoff/bank.toml checks the layout alone: zero DRC errors in Magic and in the kit's KLayout deck, an LVS match by Netgen (142 devices), a capacitance-only extraction (1346 fF of wiring), and the carry row. carry_step bounds the capacitance step at each of the seven segment carries (codes 7 to 8 up to 55 to 56) against the mean binary step, at most 0.5 LSB at 2.94 GHz and 0.85 V. The plate pulls are the same minimum devices in every bit, so they are a larger share of a small bit, and the binary bits' capacitors are drawn 1.8 % longer a side to make up for it. The planted layout fault draws the segment capacitors at the binary bit 2 size, and LVS catches it.

Every bench of signoff/skilo.toml that holds the bank simulates its extracted layout. Code 0 carries about 100 fF more than the schematic did, so the band sits 90 to 105 MHz lower and the oscillator gain 7 to 8 % lower, and the loop locks about eight codes lower (25 at tt instead of 33). The range and bandwidth rows still hold at the sign-off corners (table below). doc/failures.md gives the floor plans tried.

## Results

The figures below come from run ci9, the whole `.ci/run` on a clean clone of commit 6153872 on 2026-12-21 (started 12:51 UTC, a copy of the shared folder beside it), where it had printed them when this was written; its ripple figures, faults and verdict had not come yet, and the table says where a figure comes from instead. The bank is simulated as its extracted layout (capacitance only) in every bench that holds it, and every other block as its schematic. Model figures come from the behavioural loop fitted to transistor runs of the same corner in the same bench. Random jitter and phase noise are not estimated yet. Commits after 6153872 take the extra start cycles out of the controller again, after ci9's transistor pair failed its lock rows with them, change the fit's choice of preset (no further sweep round) and its sweeps from eleven to seven levels over the same 0.1 to 1.6 V, and raise the priority of the two longest runs; they were checked by make test, make logic and short runs, not by a whole run.

| Row | Limit | tt | ss_m40 | ff | From |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | at most 2904 | 2687.6 | 2566.5 | 2810.2 | vco bench, ci9 (7.5 ns runs), transistors, extracted bank |
| range_high, highest frequency (MHz) | at least 2984 | 3153.8 | 3062.8 | 3257.7 | vco bench, ci9 (7.5 ns runs), transistors, extracted bank |
| code_overlap (%) | at least 25 | 55.9 | 55.7 | 55.9 | vco bench, ci9 (7.5 ns runs), transistors, extracted bank |
| kvco_flatness, stretch (%) | at most 10 | 2.95 | 9.13 | 2.47 | vco bench, ci9 (7.5 ns runs); 2.9, 7.3 and 2.5 at 9.5 ns in ci6 |
| bandwidth_low (MHz) | at least 1.0 | 1.347 | 1.132 | 1.396 | model bench, ci9, model fitted on the extracted bank, over the searched codes |
| bandwidth_high (MHz) | at most 2.0 | 1.523 | 1.532 | 1.635 | the same |
| peaking, stretch (dB) | at most 1.5 | 1.19 | 1.11 | 1.38 | the same |
| lock_time, lock from reset (us) | at most 100 | 88.54 | 90.29 | 86.13 | model bench, ci9, model, with the extra start cycles since taken out |
| lock_vctrl_min_v after the close (V) | inside 0.1 to 1.6 | 0.696 | 0.662 | 0.534 | the same |
| lock_tt, lock_corners, model_agreement (%) | 1, 1, at most 20 | 0, 23.5 | 0, 16.6 | 0, 29.3 | loop bench, ci9, transistors, with the extra start cycles (vctrl drift 39, 46 and 49 mV against 25) |
| pump_mismatch, nominal device (%) | within +-5 | 0.32 | -0.27 | 1.01 | pump bench, ci9, transistors (the 3-sigma figure is in the run's report) |
| pump_gain, Icp R1 / vref | 4.23 to 5.73 | 4.98 | 5.12 | 4.94 | pump bench, ci9, transistors |
| divider_ratios, wrong periods over 12 to 19 | 0 | 0 | 0 | 0 | mmd bench, ci9, transistors |
| logic_bench, failed checks / cases / unknowns after reset | 0 / at least 5 / 0 | 0 / 18 / 0 | | | logic bench, ci9, RTL in Verilator and Icarus |
| ripple code and node A (V) | | 24, 0.759 | 11, 0.702 | 42, 0.899 | ripple bench's band search, ci9, transistors |
| supply_spur (dBc) | at most -40 | -56.35 | -54.54 | -56.60 | ripple bench, scratch runs of the same deck (ripple/tt, ss_m40, ff), transistors, extracted bank |
| power (mW) | at most 50 | 25.5 | | | loop bench, ci9, transistors |
| model_settled | 1 | 1 | 1 | 1 | model bench, ci9, model oscillator and dividers with the transistor detector, pump and filter (settled at 8.71, 9.21 and 7.67 us, held 7.1, 6.6 and 8.1 us) |
| jitter, ref_spur, frac_spur, flow rows | | not built | | | see signoff/pending |

### Loop bandwidth

The filter's zero sits at 1.5 us (R1 15 kOhm, C1 100 pF, C2 1 pF, R3 5 kOhm, C3 1 pF), where the first cut had it at 1.8 us (12 kOhm, 150 pF, 6 pF). The pump's output carries 1.5 to 4 pF of its own over the locked vctrl (its wide cascodes, enabled or not, leave saturation towards the window's ends), which sits on node A beside C2. The pump's characterisation reads that capacitance at 13 voltages from 0.3 to 1.5 V at each corner; the model puts it on node A at its value at the run's starting vctrl, and the linear loop adds it to C2 at each code's locked vctrl, so C2 itself is one 1 pF unit. C1 is as small as the 1.5 dB peaking row allows at ff (linear loop on the ff channels of run s2: 1.68, 1.50 and 1.36 dB with C1 at 80, 90 and 100 pF), and R1 centres the bandwidth in its window. Each 1 MHz channel from 1452 to 1492 MHz is judged at the code that skilo_ctrl's keep rule gives with every count rounded down, and at the code that counts rounded up give where that differs, each at the vctrl where it locks the channel. The model bench prints every channel's codes, locked vctrl and bandwidth, and the least and greatest locked vctrl.

R1 was chosen on the model benches of runs m0 (tt, ss_m40, ff, on the extracted bank), whose linear loops were recomputed over the searched codes with R1 scaled to 15 kOhm: the locked vctrl runs from about 0.63 to 1.08 V, and at ss_m40 the channels whose search can end on the code above lock it near 1.05 to 1.08 V, where the varactors' gain has fallen and which give the least bandwidth. `make crossings-model` judges the same rows at the six crossings (doc/crossings.md).

### Supply sideband

The ripple bench holds the regulator, oscillator, bank, coil, divide-by-two, converter and LO buffers as transistors, with 200 fF on each LO port, and puts 10 mV peak at 10 MHz on the 1.8 V rail through 0.2 ohm. It first runs the band search at its corner: each count is a short run of its own from the operating point with node A at 0.85 V, read over 14 tank periods once the amplitude has settled, and the controller's keep rule is applied to the count as the divider-edge counter would count it. It then solves the vctrl that gives 2944 MHz at that code in two steps, and one more 22 ns run there with the bandgap 10 mV higher gives the pushing at vreg at low frequencies, where only vreg moves the oscillator. The sideband comes from the LO's phase, fitted to the rising zero crossings of I and Q over the last two 10 MHz periods of a 300 ns run. The post script replays the search from the log and fails when the oscillator lies outside 2904 to 2984 MHz.

| Corner | Code | Node A (V) | Oscillator in the sideband run (MHz) | spur_dbc | Pushing at vreg (MHz/V) | Rejection at 10 MHz (dB) |
|---|---|---|---|---|---|---|
| tt | 24 | 0.759 | 2941.7 | -56.35 | -118.6 | 27.7 |
| ss_m40 | 11 | 0.702 | 2941.1 | -54.54 | -137.2 | 26.4 |
| ff | 42 | 0.899 | 2941.9 | -56.60 | -110.3 | 27.3 |

These are scratch runs of the committed deck, one corner at a time on a loaded machine, where the search took 214 to 287 s of CPU and the whole bench 855 to 1221 s. Run ci9 chose the same codes and node A voltages. The model's lock from reset ended on codes 24, 12 and 41 in ci9 and 25, 12 and 42 in runs m0: a code near the keep threshold can go either way, the bench reads each code from its operating point about 2 to 3 MHz above the settled oscillator, and at ff code 42 was kept 0.29 MHz above the threshold.

### Closed loop on transistors

The loop bench runs two closed-loop transistor runs side by side from preset, one with a 100 ps late reference from the fourth cycle, each over 3 warm-up and 20 measured cycles at reltol 1e-3 and trtol 7. The model's step response peaks near the tenth cycle after the step and is down to three quarters of its peak by the twentieth, so 20 measured cycles cover it. The reference edges are placed so that the divider lags them by the offset of the model's settled run at that corner. The loop bench's fit sweeps the preset code alone and takes its neighbours at 0.85 V, because it runs the model only at the preset code. `make loop-long CORNER=tt` runs the finer pair, 40 measured cycles at reltol 1e-4. In run ci9, with the extra start cycles that were taken out after it, every divider period of the ten lock cycles held the ratio the modulator asked at every corner and the step run's vctrl ended 19.9, 19.3 and 21.4 mV below the base run (tt, ss_m40, ff), the right sign, but the base run's four-cycle mean of vctrl drifted 39.1, 46.0 and 49.2 mV from its start against the 25 mV bound (the model's 7.5, 6.2 and 9.6 mV), so locked read 0, and the agreement read 23.5, 16.6 and 29.3 %. Power was 25.5 mW at tt. Each transistor run took about 2,350 s of CPU and 41,100 points under the full CI load. The pair has not run since the extra cycles were taken out.

### Lock from reset and settling

The model bench writes ctrl = 0x0f through the serial port at 10 MHz with preset low, and runs the start-up, the search and the settling to 1 kHz at the LO, judged over 8 us windows of the LO phase. It fails when vctrl leaves the span over which the oscillator is characterised (0.1 to 1.6 V), and prints the least vctrl after the aligned close.

| Corner | lock_time_us | Band | Settled vctrl (V) | Least vctrl after the close (V) | Write, start-up, search, settling (us) | ci6, first filter and close |
|---|---|---|---|---|---|---|
| tt | 88.54 | 24 | 0.769 | 0.696 | 1.6, 2.7, 77.5, 6.8 | 93.2 us, band 25, settling 11.4 us |
| ss_m40 | 90.29 | 12 | 0.966 | 0.662 | 1.6, 2.7, 77.5, 8.5 | 94.5 us, band 12, settling 12.7 us |
| ff | 86.13 | 41 | 0.758 | 0.534 | 1.6, 2.7, 77.5, 4.3 | 91.5 us, band 42, settling 9.8 us |

The figures are from run ci9, with the extra start cycles that were taken out after it; without them the preset start dipped to 0.32 V at tt in a scratch model run. The margin is 9.7 to 13.9 us, short of the 15 us aimed at. Settling after the close is the frequency acquisition from the 0.85 V hold, 4.3 to 8.5 us with the R1 C1 tail at 1.2 us; the search's seven windows take 77.5 us. In ci6 the close took vctrl to about 0.2 V on a model held constant below 0.5 V.

The settling run (model_settled) keeps the model's dividers and takes the detector, pump and filter as transistors, with XSPICE's digital oscillator on the preset code's table, at trtol 2 with KLU. The reference steps 2 ns late two cycles after the preset start, which takes vctrl down to about 0.27 V. Scratch runs of 1500 cycles with the revised filter (R1 at 14 kOhm) read the LO within 1 kHz over 8 us windows from 8.1 us at tt and 7.6 us at ff, where ci6 read 11.75 and 10.54 us, but at ss_m40 the error wandered between 0.9 and 1.44 kHz to the run's end, so the run stays 1900 cycles long. In ci9 the 1900-cycle runs settled at 8.71, 9.21 and 7.67 us (tt, ss_m40, ff) and held 7.1, 6.6 and 8.1 us to the end, ending 369 Hz low, 55 Hz high and 728 Hz low, with vctrl down to 0.267, 0.283 and 0.323 V after the step; ci6 read 11.75, 11.79 and 10.54 us. Each took 4,509 to 5,209 s of CPU under the full CI load, about three times what the same run takes alone.

### Controller and crossings

The logic bench closes skilo_ctrl around a behavioural loop whose oscillator table is a vco bench run at tt (tests/cases/logic_vco_tt.txt), with the revised filter. Its 18 cases cover lock from reset at 1452, 1472 and 1492 MHz, channels either side of a code boundary, both ends of the bank inside and outside reach, a retune, vctrl forced to each rail, a calibration that cannot succeed, the preset start, manual band, an unused address and a frac word written in part. A locked channel must sit on a code that the keep rule gives with the count rounded either way. A reset test in Icarus counts unknown outputs.

`make crossings` runs every block bench at six crossings of supply, temperature and passives, and `make crossings-model` the model's bandwidth rows there. The figures and the thin margins are in doc/crossings.md.

### CI time

Run ci9 had taken more than 70 minutes when this was written, against 45: set-up, build and tests took 4 minutes, and the specification then waited on its model benches. In a CI run every bench at every corner shares the 8 cores, so the run is bound by the CPU of all benches together, and signoff starts the loop benches only after the pump's 90 mismatch samples and the mmd bench. Under that load each eleven-level oscillator sweep of the fit took about 630 s of CPU, the model's band sweeps about 150 s a code, the vco bench about 1780 s a corner, and the settling run crawled at about a fifth of a microsecond a minute. The pump fault no longer reruns the model bench, so the faults need a few minutes where they took 27.5 in the landed tree. ci_time stays in signoff/pending with this figure.

| Run in ci9 | CPU (s) | Points |
|---|---|---|
| oscillator sweep of the fit, 11 levels, 84 ns (7 levels, 68 ns, since) | 589 to 645 | 12,425 |
| end code or neighbour at 0.85 V, 24 ns | 195 to 200 | 3,543 |
| divider delay run, 44 ns | 160 in run m0 | 6,490 |
| lock from reset, 13,000 cycles | 373 (tt), 622 (ss_m40), 589 (ff) | 525,562 to 622,052 |
| vco bench, 130 runs in four ranges | 1705 to 1783 | |
| transistor probe of the loop bench | 213 to 221 | |

## Plots

The plots in doc/plots were drawn by `python3 scripts/plots.py build/signoff/skilo/spec doc/plots` from run ci6, with the first filter and the first close, the bank extracted and the other blocks as schematics, except the layout, which `klayout -zz -r scripts/bank_plot.py` draws from build/gds/bank.gds. They have not been redrawn from a run of the revised loop yet.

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

`make bench BLOCK=vco CORNER=ss_m40` runs one block's bench (vco, bank, pump, pfd, mmd, ldo, buf or ripple), and `make model CORNER=ff` fits the behavioural loop to that corner and runs it. `make logic` runs the controller's self-checking bench and reset test, `make loop-long CORNER=tt` the finer transistor pair, and `make -j2 crossings` every block bench at the crossings. `make crossings-model` runs the model's bandwidth rows at the crossings. `make bank-gds` draws the bank in Magic (build/gds/bank.gds, part of `make build`), and `klayout -zz -r scripts/bank_plot.py` draws doc/plots/bank_layout.png from it. `make budget` and `make datasheet` are not built yet.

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
