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

After a write of ctrl.en the sequencer enables the regulator, waits 256 reference cycles, releases the divider reset and holds vctrl at 0.85 V with the detector cleared. The search sets one bit a step from the MSB, waits 32 cycles and counts fdiv edges over 1024 cycles with the modulator frozen at nint. A bit is kept when nint x count x 2^10 is at least nint x 2^20 + frac - 1536 nint, which is the target 1024 (nint + frac / 2^20) / nint less 1.5 counts. A window's count is the real count rounded down or up, by its phase to the divider's edges, so where a code lies close to that threshold the search can end on it or on the code above; the bandwidth rows judge both. A seventh count at the final code fails the search when it is more than 5 counts from the target. Before the loop closes, the divider runs for eight reference cycles with the modulator on, the detector cleared and vctrl still held, so that the modulator's carry delays hold its own carries. The divider is then held in reset for a cycle, and the loop closes from an aligned start: the clear is released on one reference edge, and hold and the divider reset on the next. The divider's first edge comes about 1.3 ns after that edge, about 0.6 ns short of the bleed's 1.9 ns offset, so the ratio that the modulator gives on that edge is one LO cycle longer. The divider loads each ratio one period after it is given, so its edges from the third on lag by the offset and only the second comes about 0.9 ns early. Without the fill the modulator gave nint for its first four periods, 4 frac / 2^20 LO cycles short of the mean ratio, and the two shortfalls together took vctrl to 0.09 V after the close at 1492 MHz (doc/failures.md). Lock needs four 1024-cycle windows in a row whose count is within one of 1024 with vctrl inside the pump's window comparators. Once locked, a failed window clears lock, sets lol and, with search_en, starts a new search, and so does any write of nint or frac. The search runs at the die's temperature of the moment, and its band is held for as long as the loop runs. At a held band the oscillator's frequency moves with temperature and vctrl follows it, so a drift of some tens of degrees after lock can take vctrl past one of the pump's window comparators, soonest where the settled vctrl already lies toward one of them. The next window to end then fails: lock clears, lol is set and, with search_en, a new search and close follow, and the LO is back on its channel about 85 us later and the lock output high about 120 us later, as the search, settling and lock-output times in the table under Lock from reset and settling show. Without search_en, or with manual_band, the band stays and lock rises again only after four good windows.

The preset input (tied low in the application) starts a simulation in lock. With preset high at reset release the controller skips the start-up wait and the search, keeps its registers, releases the detector's clear on the first reference edge and hold and the divider reset on the second. There is no fill in this start, so the modulator leaves reset in the state that four steps on its reset word give, and the ratio it gives on the divider's first edge is one LO cycle longer, as after a search.

## Bank layout

The capacitor and varactor bank is the one block drawn. scripts/bank_layout.tcl, a Magic script of about 360 lines, places the kit's own device generators (MIM capacitors, nfet and pfet, res_high_po) and wires them itself, and `make bank-gds` writes build/gds/bank.gds. Each row holds one bit: the P and N tank capacitors sit mirrored against their switch, the plate pulls under the plates, and the switch is an array of three-finger units, so a bit's plate wiring scales with its size. The seven segment rows are identical and lie in code order alternately below and above the three binary rows. The tank buses run 3.6 um wide on metal 4 along the rows, with the varactor gate trunks beneath them. The bank is 82.2 by 234.4 um.

signoff/bank.toml checks the layout alone: zero DRC errors in Magic and in the kit's KLayout deck, an LVS match by Netgen (142 devices), a capacitance-only extraction (1346 fF of wiring), and the carry row. carry_step bounds the capacitance step at each of the seven segment carries (codes 7 to 8 up to 55 to 56) against the mean binary step, at most 0.5 LSB at 2.94 GHz and 0.85 V. The plate pulls are the same minimum devices in every bit, so they are a larger share of a small bit, and the binary bits' capacitors are drawn 1.8 % longer a side to make up for it. The planted layout fault draws the segment capacitors at the binary bit 2 size, and LVS catches it.

Every bench of signoff/skilo.toml that holds the bank simulates its extracted layout. Code 0 carries about 100 fF more than the schematic did, so the band sits 90 to 105 MHz lower and the oscillator gain 7 to 8 % lower, and the loop locks about eight codes lower (25 at tt instead of 33). The range and bandwidth rows still hold at the sign-off corners (table below). doc/failures.md gives the floor plans tried.

## Results

The figures below come from run ci33, the whole `.ci/run` on a clean clone of commit cac5b3d on 2026-12-24 (started 07:01 UTC, a copy of the shared folder beside it, nothing else running on the machine); the tree differs from that commit only in README.md, doc/, signoff/pending and a comment in signoff/skilo.toml. Run ci32 (commit 07bd2c0, which differs in how many runs the model and vco benches keep going at once) printed every figure the same. It ended SIGNOFF OPEN with 31 of 32 items met; the one open item is startup_gain at ss_m40, a row of our own in signoff/pending. All 22 binding rows of the specification are met at tt, ss_m40 and ff, and the three planted faults were caught. The bank is simulated as its extracted layout (capacitance only) in every bench that holds it, and every other block as its schematic. Model figures come from the behavioural loop fitted to transistor runs of the same corner in the same bench. Random jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt | ss_m40 | ff | From |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | at most 2904 | 2687.6 | 2575.2 | 2810.8 | vco bench, transistors, extracted bank |
| range_high, highest frequency (MHz) | at least 2984 | 3154.7 | 3061.2 | 3259.0 | the same |
| code_overlap (%) | at least 25 | 55.9 | 55.1 | 56.1 | the same |
| kvco_flatness, stretch (%) | at most 10 | 3.16 | 4.48 | 2.46 | the same |
| startup_gain, our own | at least 2 | 2.20 | 1.42 | 2.54 | vco bench, start-up runs, extracted bank |
| bandwidth_low (MHz) | at least 1.0 | 1.304 | 1.108 | 1.387 | model bench, linear loop fitted on the extracted bank over the searched codes |
| bandwidth_high (MHz) | at most 2.0 | 1.554 | 1.484 | 1.623 | the same |
| peaking, stretch (dB) | at most 1.5 | 1.17 | 0.92 | 1.36 | the same |
| phase margin (deg) |  | 55.7 | 57.2 | 55.0 | the same |
| bandwidth_bench_low to bandwidth_bench_high, our own (MHz) | 1.0 to 2.0 | 1.304 to 1.554 | 1.108 to 1.484 | 1.387 to 1.623 | bandwidth bench, the same linear loop from its own runs |
| jitter, I/Q, 10 kHz to 10 MHz (ps) | at most 2.0 | 1.32 | 1.24 | 1.40 | model bench, an estimate from simulated sensitivities and device noise |
| ref_spur, pump code 1 (dBc) | at most -45 | -54.4 | -57.5 | -50.6 | model bench, detector, pump and filter on transistors |
| frac_spur, stretch (dBc) | at most -45 | -75.4 | -72.3 | -74.2 | model bench, model through the pump's charge law, worst of 21 in-band words (1488.0, 1488.1 and 1488.0 MHz) |
| charge_bend_pct, the charge law's bend (%) |  | 0.84 | 0.26 | 1.34 | model bench, detector, pump and filter on transistors |
| lock_time, worst of 1452, 1472, 1492 MHz (us) | at most 100 | 89.83 | 92.38 | 88.71 | model bench, model |
| lock output rises, worst channel (us) |  | 124.8 | 124.8 | 124.8 | the same |
| lock_vctrl_min, least vctrl after the close, our own (V) | at least 0.45 | 0.491 | 0.524 | 0.469 | the same |
| model_settled | 1 | 1 | 1 | 1 | model bench, model oscillator and dividers with the transistor detector, pump and filter |
| settled at (us) |  | 9.92 | 10.88 | 8.54 | the same |
| lock_tt, lock_corners: locked | 1 | 1 | 1 | 1 | loop bench, transistors |
| base run drift over the lock cycles (mV) | at most 25 | 12.4 | 17.4 | 11.0 | the same |
| correction after the step (mV) | negative | -25.6 | -25.0 | -26.6 | the same |
| model_agreement (%) | at most 20 | 8.30 | 3.75 | 12.68 | loop bench, model against transistors |
| power (mW) | at most 50 (tt) | 25.5 | 18.3 | 34.9 | loop bench, transistors |
| pump_mismatch, mean +- 3 sigma of 30 samples (%) | within +-5 | -1.17 and 1.72 | -1.57 and 1.64 | 0.37 and 1.77 | pump bench, transistors |
| pump_gain, Icp R1 / vref, our own | 4.23 to 5.73 | 4.94 | 4.96 | 4.90 | pump bench, transistors |
| offset at codes 0, 1, 3, 7, our own (ns) | 1.5 to 2.5 | 1.83 | 1.83 | 1.82 | pump bench, transistors (code 7 shown; the others within 0.02 ns) |
| divider_ratios, wrong periods | 0 | 0 | 0 | 0 | mmd bench, transistors |
| divider_search_top, our own, wrong periods at the search's highest frequency | 0 | 0 | 0 | 0 | mmd bench, transistors, at 3009.6, 3011.3 and 3007.9 MHz on the tank's least swing |
| supply_spur (dBc) | at most -40 | -69.55 | -63.19 | -74.91 | ripple bench, transistors, extracted bank, with the detector, pump and filter in lock |
| logic_bench failures | 0 | 0 |  |  | logic bench, RTL in Verilator and Icarus |
| flow_setup, slow corner (ns) | at least 0 | 1.113 |  |  | flow bench, stock OpenROAD flow |
| flow_hold, fast corner (ns) | at least 0 | 0.190 |  |  | the same |
| flow_routed, violations | 0 | 0 |  |  | the same |

Against run ci22 some figures moved past their last digit, each with a change to what its bench simulates (runs ci22 and ci33): the band's ends, the overlap and the gain spread by up to 0.47 MHz and 0.16 points, because the band runs now read 1.5 ns after a larger kick (Oscillator and bank in doc/failures.md); the loop pair's drift, correction and agreement, at a 16 ps step with a stretched reference (Closed loop on transistors below); supply_spur, with the oscillator's load step taken up and the fit from 60 ns (Supply sideband below); lock_vctrl_min, from the lock on the digital oscillator (Lock from reset and settling below); and frac_spur at ss_m40, -74.3 to -72.3 dBc, a stretch row whose move was not traced (the charge-law run and the budget's code did not change, and the pump's fit did by 0.2 % in its down current's slope).

### Loop bandwidth

The filter's zero sits at 1.5 us (R1 15 kOhm, C1 100 pF, C2 1 pF, R3 5 kOhm, C3 1 pF), where the first cut had it at 1.8 us (12 kOhm, 150 pF, 6 pF). The pump's output carries 1.5 to 4 pF of its own over the locked vctrl (its wide cascodes, enabled or not, leave saturation towards the window's ends), which sits on node A beside C2. The pump's characterisation reads that capacitance at 13 voltages from 0.3 to 1.5 V at each corner; the model puts it on node A at its value at the run's starting vctrl, and the linear loop adds it to C2 at each code's locked vctrl, so C2 itself is one 1 pF unit. C1 is as small as the 1.5 dB peaking row allows at ff (linear loop on the ff channels of run s2: 1.68, 1.50 and 1.36 dB with C1 at 80, 90 and 100 pF), and R1 centres the bandwidth in its window. Each 1 MHz channel from 1452 to 1492 MHz is judged at the code that skilo_ctrl's keep rule gives with every count rounded down, and at the code that counts rounded up give where that differs, each at the vctrl where it locks the channel. The model bench prints every channel's codes, locked vctrl and bandwidth, and the least and greatest locked vctrl.

The bandwidth bench (scripts/bandwidth_bench.tcl) gives the same figures without the model's fit: the pump's characterisation with its output capacitance, the oscillator runs at the codes that reach the channels (started at the code that the bank's end codes predict for the reset channel), the filter's values and the linear loop, all at the corner. In run ci20b its figures equal the model bench's at every corner. Most of its CPU goes to the oscillator runs of the band walk, 13 to 18 a corner, at most four at a time. The walk stops a direction at the code that its two nearest measured codes put beyond the channels, or within half a code's step of them, and the end codes, which only choose where the walk starts, are read 5 ns after their start. The pump's output capacitance is swept in a deck of its own with one pump. That took the oscillator points from 126,858 to 102,488 at tt (runs bw_before_tt and bw_final_tt), about 89,000 at ss_m40 and 122,000 at ff, with every bandwidth, peaking and margin figure the same to its printed digit. Each oscillator run starts from an .ic that leaves a varactor gate about 0.16 V low, which relaxes through 18.6 kOhm with a time constant of about 19 ns, so the frequency still drifts while the run is read: at code 24 at tt an 80 ns start read the gain at the reset channel 3.5 % higher than today's 20 ns start (signoff/pending, osc_gain_settling). Its rows bandwidth_bench_low and bandwidth_bench_high hold the specification's limits, so the planted pump fault, a reference resistor half its drawn length that doubles every pump current, moves a row of the model without rerunning the settling run: it reads 2.225 MHz at ff and 2.116 MHz at tt against 2.0 (runs bw/faulted_ff and bw_fault_tt).

R1 was chosen on the model benches of runs m0 (tt, ss_m40, ff, on the extracted bank), whose linear loops were recomputed over the searched codes with R1 scaled to 15 kOhm: the locked vctrl runs from about 0.63 to 1.08 V, and at ss_m40 the channels whose search can end on the code above lock it near 1.05 to 1.08 V, where the varactors' gain has fallen and which give the least bandwidth. `make crossings-model` judges the same rows at the six crossings (doc/crossings.md).

### Supply sideband

The ripple bench (scripts/ripple_bench.tcl) holds the regulator, oscillator, bank, coil, divide-by-two, converter and LO buffers as transistors, with 200 fF on each LO port, and puts 10 mV peak at 10 MHz on the 1.8 V rail through 0.2 ohm. It runs three decks. The first (benches/ripple.sp) runs the band search at its corner without the detector and pump: each count is a short run of its own from the operating point with node A at 0.85 V, read over 14 tank periods once the amplitude has settled, and the controller's keep rule is applied to the count as the divider-edge counter would count it. It then solves the vctrl that gives 2944 MHz at that code in two steps, and two 22 ns runs there, one with the bandgap and one with node A 10 mV higher, give the pushing at vreg and the oscillator's gain. The second (benches/ripple_lock.sp) finds the lock offset from two runs of the detector, the pump at code 1 and the filter alone, with node A held at the tuning. The third (benches/ripple_sideband.sp) puts the detector, pump and filter on the rippled rail beside the rest, with ref and the divider's edge at 96 MHz and the lock offset, and opens node A's hold half way down the first cycle's bleed ramp, where node A passes its mean, so that from then on only the pump and the filter set it. The oscillator draws about 1.6 mA more from vreg once it swings than at the operating point, and the regulator takes some 300 ns to recover from that step, so a current source draws the difference from vreg at the operating point and hands it over to the oscillator in the first nanosecond. A first 8 ns run measures the step. The sideband comes from the LO's phase, fitted to the rising zero crossings of I and Q over the last two 10 MHz periods of the 260 ns run, from 60 ns, once node A has settled from its release. Beside it the bench prints each path's share, the ripple of vctrl times the oscillator's gain and the ripple of vreg times the pushing, both estimates from a static gain. The post script replays the search from the log, fails when the oscillator lies outside 2904 to 2984 MHz, and checks that the three decks ran at the same code, tuning and offset.

| Corner | Code | Node A (V) | spur_dbc | Pump path (dBc) | Regulator path (dBc) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 24 | 0.735 | -68.64 | -58.83 | -56.47 | 373 |
| ss_m40 | 11 | 0.672 | -64.28 | -58.57 | -54.03 | 382 |
| ff | 42 | 0.878 | -71.32 | -58.47 | -56.62 | 375 |

The figures are from runs f7b/*_8 on the tree of commit 9e465fa, and run ci22 read the same spur_dbc at every corner (with 416 to 449 s of CPU a corner under the CI load). They predate the load step and the fit from 60 ns. With both, spur_dbc reads -69.55 dBc at tt and -63.19 dBc at ss_m40, the pump's path -58.69 and -58.05 dBc and the regulator's -56.31 and -53.79 dBc (runs after_ripple_tt and sbss). Without the load step the reading swung from -62.6 to -75.4 dBc as the fit's start moved from 30 to 100 ns at tt, and with it the fits from 60 to 100 ns read -69.55 to -70.39 dBc. The two paths work partly against each other, so the whole sideband lies 6 to 15 dB below either share. The first form of this bench read the pump's path from a second 300 ns sideband run with the ripple on the detector and pump alone (-57.98 dBc at tt against -58.83 dBc from vctrl's ripple) and took 764 s of CPU at tt; the bench without the pump took 238 s and read -56.65, -54.83 and -56.91 dBc (run ci15). At sf_lv_85_plow and ss_lv_85_plow, where the regulator rejects only 14.4 and 16.6 dB, the bench reads -48.55 and -54.37 dBc (doc/crossings.md).

### Closed loop on transistors

The loop bench runs two closed-loop transistor runs side by side from preset, one with a 100 ps late reference from the fourth cycle, each over 3 warm-up and 20 measured cycles at reltol 1e-3, trtol 7 and a 16 ps maximum step. Trapezoidal integration runs an LC tank slower the longer its step, by atan(pi f h) / (pi f h), so the transistor runs' reference period is stretched by the ratio of that factor at 16 ps to that at 6 ps (0.62 % at the reset channel, loopdeck::trapRatio), and the pair locks at the vctrl where the earlier 6 ps pair did. On the oscillator's own runs at code 25 and tt the law gave the measured frequency within 0.02 MHz up to 14 ps and 0.05 MHz (about 3 mV of vctrl) at 16 ps, and 0.2 MHz off at 20 ps (runs warp/*). The pair then takes 15,800 points a run against 41,200 at 6 ps. At tt its figures read locked 1, a drift of 12.55 mV against 15.16, a correction of -25.56 against -25.61 mV, an agreement of 8.56 against 9.00 % and 25.47 against 25.49 mW (runs before_tt and s16_tt), and at ss_m40 and ff a drift of 17.42 and 10.63 mV and an agreement of 3.94 and 13.03 % (runs s16_*). The model's step response peaks near the tenth cycle after the step, so 20 measured cycles cover it. The reference edges are placed so that the divider lags them by the offset of the model's settled run at that corner. Over the divider's first edges after the release they follow its wander, from the modulator's own ratios in the model's long run (loopdeck::walk), the same in the model and transistor runs, base and stepped. With the modulator started in its filled state, the wander leaves one edge to move: the divider loads the longer first ratio one period after the modulator gives it, so its second edge comes early, and that reference edge moves 0.90 ns earlier at every corner (runs after/loop_*). The pump's bleed flows all the time and hold steers it between node A and a dummy cascode, as the slices are, so it is at its 70 uA within 2 ns of the release; switched at its source it took about 150 ns, and the transistor pair rode 40 mV above the model after the preset start (doc/failures.md). The loop bench's fit sweeps the preset code alone and takes its neighbours at 0.85 V, because it runs the model only at the preset code. `make loop-long CORNER=tt` runs the finer pair, 40 measured cycles at reltol 1e-4.

In run ci15 every divider period of the ten lock cycles held the ratio the modulator asked, the step run's vctrl ended below the base run's (the right sign) at every corner, the base run's four-cycle mean of vctrl moved 14.2, 15.5 and 18.1 mV against the 25 mV bound, and the model's step response agreed with the transistors' within 9.46, 3.12 and 12.88 % of their peak (tt, ss_m40, ff). Run ci13, before the two mends, read drifts of 30.1, 58.5 and 28.3 mV and agreements of 23.30, 20.69 and 19.82 %.

### Lock from reset and settling

The model bench runs the lock from reset at 1452, 1472 and 1492 MHz, each from a logic library whose registers reset to that channel's word. Each run writes ctrl = 0x0f through the serial port at 10 MHz with preset low, and runs the start-up, the search, the fill and the settling to 1 kHz at the LO, judged over 8 us windows of the LO phase. The oscillator is XSPICE's controlled digital oscillator, driven by a behavioural source that gives the fitted law of lo.va from vctrl and the bank bits, with time steps of half an LO cycle at most. lo.va itself needs two time points each half LO cycle, with several Newton steps at each, and with steps of up to 1 ns the digital oscillator's phase wandered by 1.3 kHz over 8 us windows after the lock. The run ends at 127 us, 2.3 us after the lock output rises. It fails when vctrl leaves the span over which the oscillator is characterised (0.1 to 1.6 V). The bench prints each channel's figures, the worst lock time and lock-output time over the three (lock_time_us, lock_flag_us) and the least vctrl after the aligned close (lock_vctrl_min_v), which a row of our own holds at 0.45 V or more, the low comparator of the pump's window. lock_time_us is judged on the model's LO phase, which the chip cannot see; the lock output rises on the fourth good 1024-cycle window after the close.

| Corner | Channel (MHz) | lock_time_us | lock_flag_us | Band | Settled vctrl (V) | Least vctrl after the close (V) | Write, start-up, search, settling (us) |
|---|---|---|---|---|---|---|---|
| tt | 1452 | 88.75 | 124.828 | 30 | 0.8565 | 0.7635 | 1.6, 2.7, 77.6, 6.9 |
| tt | 1472 | 89.83 | 124.828 | 24 | 0.7606 | 0.6840 | 1.6, 2.7, 77.6, 8.0 |
| tt | 1492 | 89.50 | 124.828 | 19 | 0.8253 | 0.4914 | 1.6, 2.7, 77.6, 7.6 |
| ss_m40 | 1452 | 92.38 | 124.839 | 16 | 0.7181 | 0.6532 | 1.6, 2.7, 77.6, 10.5 |
| ss_m40 | 1472 | 91.58 | 124.839 | 12 | 0.9385 | 0.6027 | 1.6, 2.7, 77.6, 9.7 |
| ss_m40 | 1492 | 86.50 | 124.839 | 7 | 0.8390 | 0.5243 | 1.6, 2.7, 77.6, 4.6 |
| ff | 1452 | 88.04 | 124.818 | 48 | 0.8164 | 0.7309 | 1.6, 2.7, 77.6, 6.2 |
| ff | 1472 | 88.00 | 124.818 | 41 | 0.7547 | 0.6273 | 1.6, 2.7, 77.6, 6.1 |
| ff | 1492 | 88.71 | 124.818 | 35 | 0.8110 | 0.4692 | 1.6, 2.7, 77.6, 6.8 |

The figures are from run ci33. In runs of the same decks on earlier fits, made before the pump's characterisation was cut (runs runs/lock_tt and exp/ab_*), the least vctrl after the close read 0.4921, 0.5252 and 0.4698 V at the worst channel. On lo.va, as in run ci22, the lock time read the same at every channel except 1492 MHz at tt (89.42 us), 1472 MHz at ss_m40 (91.46 us) and 1452 MHz at ff (88.00 us), and the least vctrl after the close 0.4875, 0.5253 and 0.4699 V at the worst channel.

The settling run (model_settled) keeps the model's dividers and takes the detector, pump and filter as transistors, with XSPICE's digital oscillator on the preset code's table, at trtol 1 with KLU and without device bypass. The reference steps 2 ns late two cycles after the preset start. At trtol 2 with bypass, as the run was before, the LO error over 8 us windows fell within 1 kHz by about 9 us and then wandered to -1.26 kHz at tt and -1.42 kHz at ss_m40 (runs after/model_* and exp/long), so model_settled read 0 at those corners; trtol 1 without bypass stayed within 0.42 kHz at ss_m40 and settled at 10.71 us (run exp/ss_A, doc/failures.md). In run ci22 ss_m40 settled at 10.88 us, and with the 2 us hold and half an 8 us window that needs 16.88 us, so the run is 1700 cycles (17.7 us). Most of its 190 time points a cycle come from the detector's and pump's transistors switching (the delay chains, the reset and the pump's switches, in steps of 5 to 20 ps at trtol 1); the oscillator's and divider's edges are events and force none. A smaller reference step would settle sooner: at tt, 1 ns and 0.5 ns settled at 7.88 and 7.25 us against 9.92 us for 2 ns (runs exp/st_*), but the run keeps the 2 ns step. Run ci15, with the old close, trtol 2 and bypass, settled at 10.13, 12.75 and 10.04 us.

| Corner | Settled at (us) | Held (us) | Final error (Hz) | Least vctrl (V) | Points |
|---|---|---|---|---|---|
| tt | 9.92 | 3.79 | -480 | 0.282 | 318555 |
| ss_m40 | 10.88 | 2.83 | -444 | 0.295 | 342579 |
| ff | 8.54 | 5.17 | -555 | 0.351 | 311163 |

The table is from the 1700-cycle runs of run ci33. The 1750-cycle runs of run ci22 settled at the same times and held 0.5 us more.

### Controller and crossings

The logic bench closes skilo_ctrl around a behavioural loop whose oscillator table is a vco bench run at tt (tests/cases/logic_vco_tt.txt), with the revised filter. Its 18 cases cover lock from reset at 1452, 1472 and 1492 MHz, channels either side of a code boundary, both ends of the bank inside and outside reach, a retune, vctrl forced to each rail, a calibration that cannot succeed, the preset start, manual band, an unused address and a frac word written in part. A locked channel must sit on a code that the keep rule gives with the count rounded either way. After every close and after the preset start, the first four ratios the controller gives must be those of the bench's own transcription of the modulator, stepped on every divider edge on which the controller's modulator runs, with one LO cycle more on the first, and the modulator must have run three or more steps before the release. A reset test in Icarus counts unknown outputs.

`make crossings` runs the short block benches (pfd, buf, ldo, bank, mmd, pump and the oscillator's start-up run) at the 40 corners of the box of process, supply, temperature and passives that the specification allows, `make crossings-model` the model's bandwidth rows at the first six crossings, and `make -j4 crossings-loop` the whole model and loop benches at the four process skews at 1.71 V (not run yet). The figures and the thin margins are in doc/crossings.md; on the present filter the least bandwidth there was 1.051 MHz (ff_passives_high) and the greatest 1.785 MHz (sf_lv), model fitted on the extracted bank (`make -j6 crossings-model` on commit a540830). The mmd bench also runs every ratio once at the highest oscillator frequency the band search visits at its corner, driven by the tank's least settled swing there. On the divide-by-two with its clock gates at 0.65 of vreg it counts every ratio at all 40 crossings, where at 0.8 of vreg a balanced start had left it idle at 85 C, 1.71 V and low res (run f9/crossings).

### Detector offset and reference spur

The pump's bleed is made of one 35 uA slice beside each 200 uA slice, enabled by the same code bit, so the detector's lock offset (the bleed's current times the 96 MHz period over the up current) is about 1.82 ns at every code. The pump bench prints it at codes 0, 1, 3 and 7 (offset_ns_codeN, with bleed_ua_codeN beside it), and rows of our own hold it within 1.5 to 2.5 ns at every corner on the nominal run. Hold steers each enabled slice between node A and a dummy cascode, and a slice whose bit is clear stays on its dummy cascode. At code 1 the bleed is back within 1 % 2 ns after the release, as before; at code 7 it takes 4.2 ns at tt and 8.5 ns at ff, because the release kicks the cascode bias.

The model bench measures the reference spur on the transistor detector, pump and filter at pump codes 1, 0 and 7, with ref and fdiv at 96 MHz through kit buffers and the filter started at the preset code's vctrl. The lock offset is found, not assumed: two 20-cycle runs either side of the bleed's charge over the up current give C1's drift, a third run at the interpolated zero gives the figure, and it must drift less than 25 ps's worth with its ripple agreeing within 0.2 dB over the two halves of its window. The lock offset comes out 0.08 to 0.11 ns beyond the bleed's charge over the pump current at every code. The 96 MHz component of vctrl over 16 whole cycles, with the linear drift taken out, sets the FM sideband through the oscillator's gain at the code that serves the reset channel, and the row reads it at the I/Q outputs, 6 dB below the oscillator's (ref_spur_osc_dbc). In runs of the detector, pump and filter alone on the netlists of an earlier CI run (spur/*), code 1 read -53.9, -56.5 and -51.7 dBc at tt, ss_m40 and ff. With the bleed following the code the ripple grows with it (11, 22 and 87 mV peak at codes 0, 1 and 7 at tt), so code 7 reads -42.4 dBc at tt and -40.4 at ff, outside -45 (signoff/pending, ref_spur_code7). Each code costs about 3 minutes of CPU beside the settling run.

### Oscillator start-up

The vco bench runs two start-up runs beside its band runs, at codes 0 and 63 with vctrl at 0.5 V. A pair of opposite 0.1 V steps through 1 kOhm and 8 fF kicks the tank by about 0.4 mV, and the envelope's growth rate sigma is fitted on the cycle peaks from 3 to 100 times the kick. The tank's loaded Q comes from an ac run of its admittance at the operating point, with the core's negative conductance added back, and the small-signal loop gain is 1 + 2 Q sigma / omega0 (an ac cross-check, the core's conductance over the tank's loss, agrees within 1.5 %). startup_gain is the lesser of the two codes and must be at least 2 at every corner. The band runs read each frequency only once the swing is within 5 % of its final value. The 20-unit core gives 2.20, 1.42 and 2.54 at code 63 at tt, ss_m40 and ff (vco bench, extracted bank, runs startup/*), so the row is not met at ss_m40 and stands in signoff/pending. A 36-unit core with the fixed tank capacitor 20.1 um a side gave 3.40, 2.39 and 3.65 with the range rows held (run ci17, stopped after its vco benches), and with R1 at 15.75 kOhm the bandwidth stayed at 1.149 to 1.449 MHz (runs resize2). Its oscillator gain at the reset channel's code was 23 % lower, though, and the model's settling run at tt then settled at 15.54 us and held only 0.25 us of its 2 us within 1900 cycles (run full/model_tt), so the core went back to 20 units and R1 to 15 kOhm. A second attempt, 34 units with the base varactors at 16 units and the fixed capacitor 19.63 um a side, kept the gain at the reset channel's code within 3 % and gave 3.32, 2.32 and 3.58 (at least 2.115 at all 46 crossings), and the model bench met every row on it at tt, ss_m40 and ff (runs su/* and v/model_*). The loop bench's transistor run at ff then drifted 26.8 mV over its lock cycles against 25, so lock_corners failed there (run v/loop2_ff) and that core was not taken either (doc/failures.md).

### Jitter budget

The jitter budget (scripts/budget.py, numpy and scipy) adds up the phase noise at I/Q from each source through the loop fitted at the corner, and integrates it from 10 kHz to 10 MHz as jitter = sqrt(2 integral of L df) / (2 pi f_IQ), with L at I/Q 6 dB below the oscillator's. It is an estimate from simulated sensitivities and device noise. The model bench runs it at the code and vctrl where the band search locks the reset channel, beside the settling run, and prints jitter_ps with every term beside it. `make budget CORNER=tt` runs the fit, the bandwidth rows and the budget alone and draws build/budget/tt's budget.png.

| Source | Taken from | Path to I/Q |
|---|---|---|
| Pump up and down | .noise of the pump at code 1 at the lock's vctrl, each state less the bleed-only state | white part times duty, the rest times duty squared (up: offset plus reset overlap, down: overlap), 2 pi / Icp, N squared, closed-loop low-pass |
| Bleed | the same deck with both switches open | always on, as the pump |
| Filter resistors | .noise of vctrl with the pump's output open | Kvco / f, 1 / (1 + G) |
| Oscillator | free-running phase noise from the impulse sensitivity function and device noise (below) | 1 / (1 + G) |
| Regulator | .noise of vreg loaded by the core's current at lock, times the pushing from two runs at vref +-5 mV | Kpush / f, 1 / (1 + G) |
| Modulator | skilo_ctrl's MASH 1-1-1 with dither, 2^17 cycles, through the pump's charge law from a transistor run of the detector, pump and filter | closed-loop low-pass |
| Divider, detector | 300 fs rms a reference edge each, an assumed floor (signoff/pending, budget_divider_term) | closed-loop low-pass |
| Reference | an assumed 96 MHz crystal oscillator: -140 dBc/Hz at 10 kHz, falling 20 dB a decade to a -155 dBc/Hz floor | N squared, closed-loop low-pass |

The oscillator's free-running phase noise comes from one transient of the oscillator with its regulator, extracted bank and divide-by-two, which kicks one tank node with 1 % of its peak charge, four double kicks and then 20 kicks 5 cycles apart at phases stepped over the cycle, at 100 points a cycle, and reads the impulse sensitivity function from the phase each kick leaves. After a kick the amplitude settles with a time constant of about 1.1 cycles and drags the phase meanwhile, so the fit takes that tail as a decaying exponential and reads the phase from one cycle after the kick; on the earlier run's 36 kicks, read that way, the function came within 0.7 % rms of the one read after 4 cycles. .noise at 16 points of the cycle, with the tank nodes and vreg held at their values there, gives each device's white noise at the oscillation frequency and its flicker noise at the offset, and the two are combined in the Hajimiri-Lee form with the cyclostationary weighting and the correlation between the two tank nodes. The other node's sensitivity is taken from symmetry. At tt (code 24, 2.955 GHz) it gives -124.96 dBc/Hz at 1 MHz at the oscillator, the core's devices giving three quarters of the white noise and the coil a quarter, for 91 s of CPU (run osc_tt_dec2), where 36 kicks every 10 cycles at 200 points a cycle gave -125.03 dBc/Hz for 273 s (run osc_tt_orig_quiet). The charge a cycle against fdiv's lag comes from one transistor run of the detector, the pump at code 1 and the filter at the lock's vctrl: 17 lags over 1.6 ns either side of the lock offset, each measured twice, with node A clamped between pulses to its level before a locked pulse, so that the pump's own output capacitance holds the same charge at the start of every cycle (about 60 s of CPU a corner, beside the settling run). The bench prints the law's bend (charge_bend_pct, the largest departure from its best straight line as a share of the charge at the offset), and the budget interpolates the law for the phase, the fold and the fractional spur and fails on a lag outside it. frac_spur_dbc is the worst tone over the reset word and the 20 words 10 kHz, 100 kHz, 500 kHz and 2 MHz above 1/8, 1/4, 1/3, 3/8 and 1/2 of the fraction (1452 to 1488 MHz), with the word's LO (frac_spur_lo_mhz) and the noise floor beside it. The pushing is the low-frequency value over the whole band, so the regulator term reads high above the varactor-bias low-pass.

With the charge law (runs f8/*, `make budget` at each corner) the budget gave 1.32, 1.24 and 1.40 ps at tt, ss_m40 and ff, the law bending by 0.84, 0.26 and 1.34 % and folding 0.54, 0.27 and 0.76 ps of the modulator's noise into the band, and frac_spur_dbc read -75.5, -74.3 and -74.1 dBc, at 1488.0 to 1488.1 MHz, 9 to 18 dB above its floor; taken as Icp times the width, the same inputs gave 1.20, 1.21 and 1.18 ps. Held within 10 mV, node A changed the bend by less than 0.1 points, so the bend comes from the shortest up pulses, under about 1 ns, which deliver 2 to 10 fC less than the straight line. Before the law, at tt (runs budget/tt and oscnoise/osc_tt2), the budget gave 1.11 ps: regulator 0.79, modulator 0.57, pump up 0.37, bleed 0.37, pump down 0.08, oscillator 0.07, reference 0.06, divider and detector 0.06 each and filter 0.04 ps, with no fold, and frac_spur_dbc -85.9 dBc at its noise floor on near-integer words outside the band. On the 36-unit core that was tried (run full/model_tt) the regulator term grew to 1.32 ps with -231 MHz/V of pushing, and the total to 1.49 ps.

### Logic through the OpenROAD flow

`make flow` runs skilo_ctrl through the stock OpenROAD flow on sky130hd by one script, scripts/flow.tcl, which works in build/flow with its configuration in flow/config.mk and its constraints in flow/skilo_ctrl.sdc. The flow repairs against the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, and the script times the final layout with its extracted parasitics in OpenSTA with one corner loaded at a time. It prints violations (detailed-routing markers and antenna violations), setup_slack_ns at the slow corner, hold_slack_ns at the fast corner, area_um2 and cells. ref is constrained at 96 MHz and fdiv at 7.9 ns, because the modulator's clock is 8.04 ns long at ratio 12 and 1492 MHz, with a 5 % derate. The outputs m and a get 1.10 ns from the divider's load point (the mmd bench's load_lead_ns, 0.25 ns at ss_m40, and the kit buffers between), and the control outputs one buf_2's delay. The synchronisers between ref and fdiv are declared as such, and the band search's product and comparisons have two reference cycles, which the logic bench's monitor checks at every DECIDE. On two threads it took 682 s elapsed and 1142 s of CPU (flow_rerun, on the present SDC): 0 violations, setup slack 1.203 ns, hold slack 0.192 ns, 3070 cells in 27,292 um2 on a 252.9 um square die.

### CI time

CI is timed as the landing runs it, on a clean clone with nothing else running on the machine. On this machine (8 cores; a 30-million-step Python loop takes 2.2 s alone) run ci33 took 39.8 minutes and 16,052 s of CPU (user and system, /usr/bin/time over `.ci/run`) and ended SIGNOFF OPEN, where run ci28 of commit d08c284 took 45.1 minutes and 20,507 s on a machine of the same speed. The builds and make test took 79 s, signoff/skilo.toml 2310 s (the specification 2050 s, the faults 259 s) beside signoff/bank.toml. signoff runs as many benches at once as the machine has cores, and each command bench keeps a few ngspice runs going: the model bench two once its fit is done (the fit, about a minute at the start, runs its sweeps side by side), the vco bench two, the bandwidth bench four and the loop bench its pair. The run is still bound by its CPU: the machine's load average stood at 11 to 16 on its 8 cores for most of it, so the settling runs, its longest chain, took 1,794 to 1,860 s where one took 1,287 s in a model bench run at tt under less load (run base/model_tt), and the aims of 30 minutes and 10,250 s stand in signoff/pending (ci_time). The command benches print their children's CPU (bench_cpu_s), and the longest run's analysis time is elapsed time under the run's load:

| Bench | tt (s) | ss_m40 (s) | ff (s) | ci28, tt / ss_m40 / ff (s) | Longest run, points and elapsed time at tt / ss_m40 / ff |
|---|---|---|---|---|---|
| model | 2290 | 2240 | 2342 | 2501 / 2662 / 2623 | settling run: 318,555 / 342,579 / 311,163 points, 1822 / 1860 / 1794 s |
| loop | 849 | 868 | 825 | 1167 / 1155 / 1205 | transistor pair's base run: 15,764 / 15,781 / 15,773 points, 595 / 597 / 569 s |
| vco | 307 | 338 | 309 | 710 / 864 / 706 | four band decks of 16 codes each, two at a time |
| bandwidth | 496 | 413 | 452 | 530 / 449 / 526 | one oscillator run of the walk: 6,654 points, 26 to 78 s |
| ripple | 470 | 504 | 464 | 464 / 492 / 454 | sideband run: 427 / 488 / 470 s |

Crowding alone costs CPU here: `make loop CORNER=tt` on a fresh clone with nothing else running drew the bank and ran the loop bench in 310 s and 537 s of CPU (run fresh2, the tree of run ci33), against 849 s of CPU for the same bench inside run ci33. The pump fault repeats the bandwidth bench at every corner in the faults stage. The deck benches (pump with its 93 runs, mmd, and ldo, buf, bank and pfd, which no row uses), the logic bench, the flow and the other faults took the rest; signoff does not report them one by one.

## Plots

The plots in doc/plots were drawn by `python3 scripts/plots.py build/signoff/skilo/spec doc/plots` from run ci15 (commit 61b74e5), the bank extracted and the other blocks as schematics, except the layout, which `klayout -zz -r scripts/bank_plot.py` draws from build/gds/bank.gds. The step plot's time axis counts from the nominal step edge; the run's advance and the walk put the real edge about 1.3 ns earlier at tt.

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
make loop CORNER=tt     # draw the bank, then run the closed loop on transistors
make test               # the project's own tests of its measurements and logic
```

Every target that simulates draws the bank first, because each bench that holds it simulates its extracted layout. `make bench BLOCK=vco CORNER=ss_m40` runs one block's bench (vco, bank, pump, pfd, mmd, ldo, buf, ripple or bandwidth), and `make model CORNER=ff` fits the behavioural loop to that corner and runs it. `make lock CORNER=ff` runs the fit and the three locks from reset alone. `make spur CORNER=ff` runs the fit, the bandwidth rows and the reference spur at pump codes 0, 1 and 7; a sign-off run takes code 1 alone. `make logic` runs the controller's self-checking bench and reset test, `make loop-long CORNER=tt` the finer transistor pair, and `make -j2 crossings` the short block benches at the corners of the box. `make crossings-model` runs the model's bandwidth rows at the crossings. `make bank-gds` draws the bank in Magic (build/gds/bank.gds, part of `make build`), and `klayout -zz -r scripts/bank_plot.py` draws doc/plots/bank_layout.png from it. `make flow` runs the controller through the OpenROAD flow, `make budget CORNER=tt` the jitter budget at one corner, and `make datasheet` writes doc/datasheet.md from the last whole sign-off run (build/signoff/skilo, made first when there is none, or DATASHEET_RUN=folder); it refuses a partial run unless DATASHEET_FLAGS=--partial.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts under `$FLOW_HOME`, Tcl 8.6 with tcltest, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Python and Debian packages it needs.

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
