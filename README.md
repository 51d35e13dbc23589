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

The figures below come from run ci13, the whole `.ci/run` on a clean clone of commit 550ee97 on 2026-12-21 (started 19:16 UTC, a copy of the shared folder beside it, nothing else running on the machine). The bank is simulated as its extracted layout (capacitance only) in every bench that holds it, and every other block as its schematic. Model figures come from the behavioural loop fitted to transistor runs of the same corner in the same bench. Random jitter and phase noise are not estimated yet.

| Row | Limit | tt | ss_m40 | ff | From |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | at most 2904 | 2687.6 | 2566.5 | 2810.2 | vco bench, transistors, extracted bank |
| range_high, highest frequency (MHz) | at least 2984 | 3153.8 | 3062.8 | 3257.7 | the same |
| code_overlap (%) | at least 25 | 55.9 | 55.7 | 55.9 | the same |
| kvco_flatness, stretch (%) | at most 10 | 2.95 | 9.13 | 2.47 | the same (7.5 ns runs) |
| bandwidth_low (MHz) | at least 1.0 | 1.323 | 1.129 | 1.367 | model bench, model fitted on the extracted bank, over the searched codes, pump capacitance on node A |
| bandwidth_high (MHz) | at most 2.0 | 1.523 | 1.550 | 1.632 | the same |
| peaking, stretch (dB) | at most 1.5 | 1.16 | 0.91 | 1.36 | the same |
| phase margin (deg) |  | 55.8 | 57.5 | 54.9 | the same |
| lock_time, lock from reset (us) | at most 100 | 89.63 | 90.00 | 89.00 | model bench, model |
| lock_vctrl_min_v after the close (V) | inside 0.1 to 1.6 | 0.347 | 0.127 | 0.310 | the same |
| model_settled | 1 | 1 | 1 | 0 | model bench, model oscillator and dividers with the transistor detector, pump and filter |
| settled at (us) |  | 10.75 | 13.79 | not settled | the same, 2000 cycles |
| lock_tt, lock_corners: locked | 1 | 0 | 0 | 0 | loop bench, transistors (pending: start transient) |
| base run drift over the lock cycles (mV) | at most 25 | 30.1 | 58.5 | 28.3 | the same |
| correction after the step (mV) | negative | -19.4 | -19.1 | -23.5 | the same |
| divider errors over the lock cycles | 0 | 0 | 0 | 0 | the same |
| model_agreement (%) | at most 20 | 23.30 | 20.69 | 19.82 | loop bench, model against transistors |
| power (mW) | at most 50 (tt) | 25.4 | 18.3 | 35.2 | loop bench, transistors |
| pump_mismatch, nominal device (%) | within +-5 | 0.32 | -0.27 | 1.01 | pump bench, transistors (the 3-sigma figure is in the run's report) |
| pump_gain, Icp R1 / vref | 4.23 to 5.73 | 4.98 | 5.12 | 4.94 | pump bench, transistors |
| divider_ratios, wrong periods | 0 | timed out | 0 | 0 | mmd bench, transistors (tt ran out of its 30 minutes under the load; 0 in ci9) |
| supply_spur (dBc) | at most -40 | timed out | timed out | timed out | ripple bench, transistors, extracted bank (-56.57 at tt alone, run s1) |
| logic_bench, failed checks / cases / unknowns after reset | 0 / at least 5 / 0 | 0 / 18 / 0 | | | logic bench, RTL in Verilator and Icarus |
| jitter, ref_spur, frac_spur, flow rows | | not built | | | see signoff/pending |

### Loop bandwidth

The filter's zero sits at 1.5 us (R1 15 kOhm, C1 100 pF, C2 1 pF, R3 5 kOhm, C3 1 pF), where the first cut had it at 1.8 us (12 kOhm, 150 pF, 6 pF). The pump's output carries 1.5 to 4 pF of its own over the locked vctrl (its wide cascodes, enabled or not, leave saturation towards the window's ends), which sits on node A beside C2. The pump's characterisation reads that capacitance at 13 voltages from 0.3 to 1.5 V at each corner; the model puts it on node A at its value at the run's starting vctrl, and the linear loop adds it to C2 at each code's locked vctrl, so C2 itself is one 1 pF unit. C1 is as small as the 1.5 dB peaking row allows at ff (linear loop on the ff channels of run s2: 1.68, 1.50 and 1.36 dB with C1 at 80, 90 and 100 pF), and R1 centres the bandwidth in its window. Each 1 MHz channel from 1452 to 1492 MHz is judged at the code that skilo_ctrl's keep rule gives with every count rounded down, and at the code that counts rounded up give where that differs, each at the vctrl where it locks the channel. The model bench prints every channel's codes, locked vctrl and bandwidth, and the least and greatest locked vctrl.

R1 was chosen on the model benches of runs m0 (tt, ss_m40, ff, on the extracted bank), whose linear loops were recomputed over the searched codes with R1 scaled to 15 kOhm: the locked vctrl runs from about 0.63 to 1.08 V, and at ss_m40 the channels whose search can end on the code above lock it near 1.05 to 1.08 V, where the varactors' gain has fallen and which give the least bandwidth. `make crossings-model` judges the same rows at the six crossings (doc/crossings.md).

### Supply sideband

The ripple bench holds the regulator, oscillator, bank, coil, divide-by-two, converter and LO buffers as transistors, with 200 fF on each LO port, and puts 10 mV peak at 10 MHz on the 1.8 V rail through 0.2 ohm. It first runs the band search at its corner: each count is a short run of its own from the operating point with node A at 0.85 V, read over 14 tank periods once the amplitude has settled, and the controller's keep rule is applied to the count as the divider-edge counter would count it. It then solves the vctrl that gives 2944 MHz at that code in two steps, and one more 22 ns run there with the bandgap 10 mV higher gives the pushing at vreg at low frequencies, where only vreg moves the oscillator. The sideband comes from the LO's phase, fitted to the rising zero crossings of I and Q over the last two 10 MHz periods of a 300 ns run. The post script replays the search from the log and fails when the oscillator lies outside 2904 to 2984 MHz.

| Corner | Code | Node A (V) | Oscillator in the sideband run (MHz) | spur_dbc | Pushing at vreg, low frequencies (MHz/V) | Rejection at 10 MHz (dB) | Elapsed, short runs and sideband run (s) |
|---|---|---|---|---|---|---|---|
| tt | 24 | 0.758 | timed out | timed out | timed out | timed out | more than 1800, timed out |
| ss_m40 | 11 | 0.701 | timed out | timed out | timed out | timed out | more than 1800, timed out |
| ff | 42 | 0.898 | timed out | timed out | timed out | timed out | more than 1800, timed out |

In run ci13 the ripple bench chose these codes and node A voltages at every corner, but ran out of its 60 minutes under the CI load before its sideband run ended (its limit is now 120 minutes). Alone at tt (run s1, the same deck) it read -56.57 dBc with the oscillator at 2941.9 MHz, -150.5 MHz/V of pushing at vreg and 27.9 dB of rejection at 10 MHz, in 362 s for the short runs and 402 s for the sideband run. Run ci9's old bench read -56.35, -54.54 and -56.60 dBc at the same codes.

### Closed loop on transistors

The loop bench runs two closed-loop transistor runs side by side from preset, one with a 100 ps late reference from the fourth cycle, each over 3 warm-up and 20 measured cycles at reltol 1e-3 and trtol 7. The model's step response peaks near the tenth cycle after the step, so 20 measured cycles cover it. The reference edges are placed so that the divider lags them by the offset of the model's settled run at that corner. The loop bench's fit sweeps the preset code alone and takes its neighbours at 0.85 V, because it runs the model only at the preset code. `make loop-long CORNER=tt` runs the finer pair, 40 measured cycles at reltol 1e-4.

With the pump's output capacitance on node A as a capacitor that followed the node's voltage, the model's step response agreed with the transistors' within 15.79, 19.81 and 10.78 % (run s3), where the model without it read 20.28 % at tt and 26.23 % at ss_m40 (run s1); that capacitor stopped the lock from reset at tt, and with the capacitance held at its value at the starting vctrl run ci13 read the figures of the table above, over 20 % at tt and ss_m40 (model_agreement is in signoff/pending). Every divider period of the ten lock cycles held the ratio the modulator asked and the step run's vctrl ended below the base run, the right sign, at every corner; but the base run's four-cycle mean of vctrl moved further than the 25 mV bound, so locked reads 0 and lock_tt and lock_corners are in signoff/pending. The cause is the start: after the preset start the modulator gives nint for five periods, the first three up pulses run about 0.54 ns longer than the settled pattern, and vctrl climbs 100 to 180 mV before it falls back (doc/failures.md).

### Lock from reset and settling

The model bench writes ctrl = 0x0f through the serial port at 10 MHz with preset low, and runs the start-up, the search and the settling to 1 kHz at the LO, judged over 8 us windows of the LO phase. It fails when vctrl leaves the span over which the oscillator is characterised (0.1 to 1.6 V), and prints the least vctrl after the aligned close. Elapsed times are ngspice's analysis times, which grow with the machine's load.

| Corner | lock_time_us | Band | Settled vctrl (V) | Least vctrl after the close (V) | Write, start-up, search, settling (us) | Points, elapsed (s) |
|---|---|---|---|---|---|---|
| tt | 89.63 | 24 | 0.792 | 0.347 | 1.6, 2.7, 77.5, 7.8 | 551329, 638 |
| ss_m40 | 90.00 | 11 | 0.707 | 0.127 | 1.6, 2.7, 77.5, 8.2 | 605930, 692 |
| ff | 89.00 | 41 | 0.755 | 0.310 | 1.6, 2.7, 77.5, 7.2 | 522261, 642 |

Run ci6, with the first filter and close, read 93.2, 94.5 and 91.5 us. The margin is about 10 us, short of the 15 us aimed at; the search's seven windows take 77.5 us and settling after the close is the frequency acquisition from the 0.85 V hold.

The settling run (model_settled) keeps the model's dividers and takes the detector, pump and filter as transistors, with XSPICE's digital oscillator on the preset code's table, at trtol 2 with KLU and device bypass. The reference steps 2 ns late two cycles after the preset start. It is 2000 cycles long, because with C1 at 100 pF and the pump's capacitance on node A ss_m40 fell through 1 kHz at 10.8 us, undershot to -1.15 kHz and came back within 1 kHz at 13.8 us (run s3). Run ci6 settled at 11.75, 11.79 and 10.54 us and ci9, with C1 at 80 pF, at 8.71, 9.21 and 7.67 us.

| Corner | Settled at (us) | Held (us) | Final error (Hz) | Least vctrl (V) | Points | Elapsed (s) |
|---|---|---|---|---|---|---|
| tt | 10.75 | 6.08 | 586 | 0.211 | 270824 | 3305 |
| ss_m40 | 13.79 | 3.04 | 124 | 0.202 | 284614 | 3382 |
| ff | not settled | 0.00 | -1087 | 0.221 | 264977 | 3267 |

### Controller and crossings

The logic bench closes skilo_ctrl around a behavioural loop whose oscillator table is a vco bench run at tt (tests/cases/logic_vco_tt.txt), with the revised filter. Its 18 cases cover lock from reset at 1452, 1472 and 1492 MHz, channels either side of a code boundary, both ends of the bank inside and outside reach, a retune, vctrl forced to each rail, a calibration that cannot succeed, the preset start, manual band, an unused address and a frac word written in part. A locked channel must sit on a code that the keep rule gives with the count rounded either way. A reset test in Icarus counts unknown outputs.

`make crossings` runs every block bench at six crossings of supply, temperature and passives, and `make crossings-model` the model's bandwidth rows there. The figures and the thin margins are in doc/crossings.md; on the present filter the least bandwidth there was 1.051 MHz (ff_passives_high) and the greatest 1.785 MHz (sf_lv), model fitted on the extracted bank (`make -j6 crossings-model` on commit a540830).

### CI time

Run ci13 took 76.5 minutes against 45 and failed: set-up, build and tests 3.5 minutes, then signoff/bank.toml (145 s) beside signoff/skilo.toml (4383 s, of which the specification 4156 s and the faults 226 s). Every bench at every corner shares the 8 cores, and signoff, given sixteen, keeps 30 to 45 ngspice processes runnable at once; under that load each run advances at about a quarter of its speed alone, so the run is bound by the benches' work together. The longest chain is the model bench: its fit (13 minutes under the load) and then the 2000-cycle settling run (60 minutes under the load, at niceness -5). The ripple bench now takes its pushing from one 22 ns run and its sideband from a 300 ns run, but under the load it still ran out of its 60 minutes at every corner (its short runs took about 31 minutes, and its sideband run had not ended), and the mmd bench at tt ran out of its 30 minutes, where ss_m40 and ff took 29.5; their limits are now 120 and 60 minutes. Alone at tt the ripple bench took 764 s (run s1). The mmd fault failed because divider_ratios had no value at tt without it. The faults take a few minutes, since the pump fault no longer reruns the model bench. ci_time stays in signoff/pending.

Elapsed times are ngspice's analysis times, which grow with the load; CPU is the children's CPU from their resource usage as each bench prints it (bench_cpu_s).

| Corner | Base run points, elapsed (s) | Stepped run points, elapsed (s) | Node A at the release (mV) | Loop bench CPU (s) | Model bench CPU (s) | vco bench CPU (s) |
|---|---|---|---|---|---|---|
| tt | 40821, 1714 | 40819, 1718 | -66.9 | not printed | 4408 | 1610 |
| ss_m40 | 40885, 1701 | 40879, 1726 | -5.5 | not printed | 4277 | 1518 |
| ff | 40789, 1685 | 40787, 1701 | -63.7 | not printed | 4652 | 1605 |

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
