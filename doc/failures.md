# Design failures

Each entry is something that did not work on the way, with its cause and the fix. Figures are from the schematic unless an entry says otherwise.

## Detector and pump

- The reference pfet (regular pfet_01v8, L of 1 um or more) has a threshold near 1 V, so it ran out of gate range and gave 45 uA instead of 50 uA. The reference, its copies, the sources and the cascodes are now low-threshold pfets.
- pfet_01v8_lvt has no model below L = 0.35 um. Switches and aid devices are short regular pfets.
- A one-quarter replica with L = 1 nfets gave 1.39 % sigma and a 3-sigma mismatch of 4.4 % at tt. The nfet sources are now W = 32 L = 4, the pfet sources W = 100 L = 4, and the replica carries two quarters.
- An amplifier that held the replica node at 0.85 V through 5 kOhm turned its own offset into about 1 % of current error (sigma 2.7 %), and a larger resistor made it too slow. The replica is a plain diode again.
- At ff the sources sat at the edge of saturation and the current sloped by 2 % across the window. The nfet sources are wider, the cascodes are L = 1, and the sources have 0.35 V (pfet) and 0.30 V (nfet) of headroom.
- Switching the source gates for the code and for hold kicked the pfet bias by 0.2 to 0.5 V and left the pump dead for microseconds. The code now enables slices through series devices at the sources, and hold gates the switch drives.
- A three-inverter set pulse in the detector could not flip its latch. It has five stages now.
- An inner detector node shared the name upb with an output port, which closed a ring and made the outputs oscillate. The inner nodes were renamed.
- The detector drove 0.6 pF of switch gates and gave 400 ps edges. Gates inside the pump now drive the switches, and the detector drives only those gates.
- Scratch decks that still included an old cell netlist silently kept an outdated pump ("redefinition ignored"). Scratch decks now include only the current cells.
- A detector whose latches come out of the operating point with dn set never recovers in a bench with a fixed skew. With the divider 500 ps behind, dn stayed high for 9.9 ns of every cycle and the pump gain read -3710 uA. The detector now has a clear input (clrb) that holds both latches reset, and the pfd bench clears it before the first edge.
- The NOR that merges the clear into the reset chain lengthened the reset pulse from 256 to 279 ps at tt. Its reset-side nfet is 0.84 um wide now, which gives 254 ps.
- The pump's output carries about 1.5 pF near 0.9 V and 3 to 4 pF at 0.6 and 1.2 V at tt with its switches open (6.6 pF at 0.5 V, 10 pF at 0.3 V; 1 MHz admittance), because the 32 wide cascode quarters on each side, enabled or not, hang on it and leave saturation towards the window's ends. It sits on node A beside C2, and neither the model nor the linear loop had it. In run s1 (commit 8c92e34, C2 3 pF) a 100 ps late reference moved node A by -7.8 mV within 2 ns on transistors against -12.8 mV in the model at tt, and the loop bench read 20.28 % of agreement at tt and 26.23 % at ss_m40, as the CI run of that commit did. The pump's characterisation now reads the capacitance at 13 voltages from 0.3 to 1.5 V, the model puts it on node A, and the linear loop adds it to C2 at each code's locked vctrl. A model capacitor that followed node A's voltage (c = {pwl(v(node_a), ...)}) ran the loop bench and the lock from reset at ss_m40 but stopped the lock from reset at tt at 19.9 us on a time step too small (the CI run of commit 1623998), and a source i = ddt(q(v)) had stopped sooner, so the model holds the capacitance at its value at the run's starting vctrl. On that model C2 at 3 pF gave 1.10 to 1.47 MHz with 1.67 dB of peaking at ss_m40 and 2.05 dB at ff (model benches of runs s2, bandwidth part), so C2 is now one 1 pF unit; the linear loop on run s2's ff channels then gave 1.68, 1.50 and 1.36 dB of peaking with C1 at 80, 90 and 100 pF, so C1 is 100 pF and the zero sits at 1.5 us. The pump itself is not changed: its capacitance is now in the loop's design.
- The bleed was one fixed 70 uA sink while the pump runs 200 uA to 1.6 mA, so the lock offset (the bleed's charge over the pump current) was 3.8 ns at code 0 and 0.55 ns at code 7. From code 2 up it fell inside the modulator's span of about 1.36 ns either way, which brought down pulses back and folded the shaped noise through the pump's mismatch (design review of the landed loop, F2). The bleed is now one 35 uA slice beside each 200 uA slice, enabled at its source by the same code bit and steered by hold as before. A slice whose bit is clear is parked on its dummy cascode, because its idle source gate would otherwise add 4.4 pF to node A at 0.3 V. The pump bench gives 1.81 to 1.84 ns at codes 0, 1, 3 and 7 at tt, ss_m40 and ff (nominal devices) and over 30 mismatch samples at tt. At code 1 the bleed stays at 69.93 uA at tt and is back within 1 % 2 ns after hold falls. At code 7 the release kicks vbnc by 23 mV at ff, so the bleed takes 8.5 ns to come within 1 % (a pump-alone run with node A held at 0.99 V).
- At sf, 1.71 V and -40 C the pump's reference amplifier had no gain: its regular-threshold pfet mirror load (4/1 at 10 uA) needed 1.30 V between source and gate, which left its drains at 0.40 V and the nfet input pair in triode with 1.212 V on its gate. xref rose to 1.46 V, xmref left saturation and every copy carried about twice its current, so pump_gain read 8.11 and 9.73 at sf_lv_m40_plow and sf_lv_m40_phigh (pump bench at the corners of the box). At ss_m40 the same amplifier already ran 3 % high. The mirror load is now low-threshold: pump_gain reads 5.20 and 5.22 at those two crossings, and the up current at code 1 moved from 398.59 to 395.55 uA at tt, 377.91 to 366.62 uA at ss_m40 and 439.60 to 436.04 uA at ff (runs pumpamp/*, nominal devices).
- With the bleed following the code, the charge the up pulse returns each cycle grows with the code, and so does the reference-rate ripple on vctrl: 11, 22 and 87 mV peak at codes 0, 1 and 7 at tt (detector, pump and filter on transistors at the lock offset, Kvco of the reset channel's code). At code 7 the spur at the LO reads -42.4 dBc at tt, -45.5 at ss_m40 and -40.4 at ff against -45, where code 1, the code of the bandwidth rows, reads about -54. This is open: the loop's filter is sized for code 1, at which the bandwidth rows hold, and code 7 would need a filter of its own.
- The pump bench read its output window at 15 voltages in each of its three sweeps, and each point restarted Newton with gmin stepping. The mismatch falls steadily over the window in the nominal run and every sample at the three corners, so its worst lies at an end: five points (0.5 to 1.2 V in 175 mV steps, 0.85 V among them) give every figure and sample statistic to the digit (runs before_pump_* and after_pump_*).

## Divider

- A TSPC counter bit flipped during evaluation. With the clock pfet at the supply end of the first-stage stack, charge from the stack's inner nodes raised the first-stage node to about 0.84 V while the clock was high, which discharged the next stage. The clock pfet now sits next to that node, and the output stage's clock nfet sits next to q.
- The first mmd bench took 10.5 minutes at tt with a 5 ps maximum step and six kit flip-flops for the word. It now uses a 10 ps maximum step, KLU, and three flip-flops with two inverters, and takes about 3.5 minutes.

## Regulator

- Long-channel pfet_01v8 needs about 1.3 V of gate drive at ss_m40, so the PMOS mirrors starved at 1.71 V and vreg sat at 1.58 to 1.60 V. The mirrors, bias and driver are low-threshold pfets.
- Plain Miller compensation, with its low internal pole, cannot work with hundreds of pF on vreg. A series resistor makes the amplifier's gain flat above the zero, set by a degenerated input pair.
- Rejection at 10 MHz was 8.7 dB at ss_m40 with a 1 MHz crossover. The crossover is now about 25 MHz (larger series resistor, less degeneration, a 300 uA second stage with a small driver).
- A larger tail and mirror for lower offset cost about 4 degrees of margin. Only the tail was enlarged.
- An 18 pF Miller capacitor left a slow tail after a load step (zero at 590 kHz). It is 7 pF now, with the zero near 1.5 MHz.
- A restart from en overshot to 1.80 V at ff, because the amplifier wound up while the pass device charged the decap in nanoseconds. A soft start on the feedback node fixed it.
- Filtering the sink bias delayed the gate pull-down and broke the soft start at ss_m40 (122 mV of overshoot). The soft start is wider and slower.
- Not mended: a 10 us supply ramp with en tied to the supply overshoots by 60 to 110 mV for under 1 us (1.60 V peak at ss_m40). vreg stays below vdd throughout.
- A `*` comment after a device line stops ngspice under ngbehavior=hsa. Reasons beside devices use `$`.

## Divide-by-two, buffers and converter

- The first div2 used nfet_01v8 pairs of 6 to 8 um with the clock biased at 1.1 V. The tails collapsed to 0.09 V and the latches never regenerated, because nfet_01v8 at L = 0.15 needs about 1 V of gate drive at that current density. The pairs are 20 um low-threshold devices and the clock is biased at 0.8 of vreg.
- Dummy MIM loads on Q to balance the converter's load made the I/Q error worse (+0.6 degrees). The converter's load is negligible and the dummies are gone.
- The single-ended converter gave 45.5 % duty at ss_m40 with the real mmd as load, because the mean of ip sits off the differential zero and the first stage had little gain near threshold. It is differential now, with low-threshold nfets in the first two stages.
- A cross-coupled pair on the second-stage outputs latched the converter at ss_m40 and stopped ck. The pair sits on the full-swing third-stage outputs at half strength.
- The mmd's clock input is about 30 fF of TSPC gates, not 5 fF, so the bench uses the real mmd. With rstb high from time zero fdiv never toggled at tt or ss_m40, so the bench releases reset at 5 ns.
- With the mmd and a twin regulator in the deck, the divider's frequency sweep took 10 minutes a corner. The converter and mmd are unpowered during the sweep, which uses 25 % steps and two halvings.
- The mmd bench got no divider clock at ss_lv_85_plow, fs_lv_85_plow and ff_lv_85_plow (85 °C, 1.71 V, low res), because the divide-by-two had two stable states there. With the clock gates at 0.8 of vreg and both latches balanced, as at the operating point (ss_lv_85_plow: outputs at 1.249 V, the data pairs' sources at 0.44 V, the clock pairs' sources at 0.24 V), the clock pairs sat in triode with 0.20 V across them and the tails had 0.24 V. A 1 fC kick between ip and in then died away on 0.88 and 1.02 V of drive at 2984 and 3011.5 MHz, while a 100 fC kick started a division that held. The mmd bench starts from its symmetric operating point and stayed idle, and the buf bench, which starts its latches off balance, divided. At ff a 1 fC kick also died away on 1.02 V of drive. The clock gates now sit at 0.65 of vreg (xrtop 21 k, xrbot 38 k, the same 25 uA). The clock pairs saturate, and a 1 fC kick starts the division at tt, ss_m40, ff and the three crossings on 0.88 and 1.02 V at both frequencies, and on 0.69 V at fs_lv_85_plow and ff_lv_85_plow (runs f9/sense*, the divide-by-two with the buffers and the converter). At 0.7 of vreg ff_lv_85_plow still stayed idle on 0.69 V, and at 0.75 ss_lv_85_plow needed 1.02 V. The buf bench's top input frequency at ss_m40 fell from 13,092 to 12,322 MHz, and the tank's resonance in the start-up runs rose by 0.4 to 1.8 MHz.

## Oscillator and bank

- A standard-threshold core at vreg 1.5 V has only about 0.75 V of gate drive and drew 187 uA at tt, so it did not oscillate (at ss and -40 C it gets 2 uA for 10 um). The core uses low-threshold devices of 80 um.
- The devices and the bank alone gave 0.3 to 0.5 pF, so the tank ran at 5.6 to 7.3 GHz, while the 1.6 nH coil needs 1.83 pF. A 1.0 pF fixed MIM sits across the tank.
- Code 63 did not oscillate with the standard-threshold core. It does with the low-threshold core.
- Segment varactors sized from the small-signal ratio (10 % of the base each) over-compensated, because the tank swing falls at high codes. The gain rose from 31 to 38.6 MHz/V with code (10.7 % spread at tt). At 6 % each the spread is 3.3 % at tt and 7.0 % at ss_m40.
- For 1.5 to 2.9 ns after the kick the frequency read 9 MHz high while the amplitude settled. The vco bench drops the first 3 ns of each run.
- In ngspice, destroy all removes vectors made with let after an analysis. The bank bench reads each result by its plot name.
- Tcl's string is double accepts NaN, so a failed measurement could pass as a number. The wave reader and the oscillator measurement refuse NaN.
- The supply pushing was about -160 MHz/V at code 32, tt, on the first cut (about -110 from the core and -50 from the varactor gate bias), against the 60 MHz/V that the plan first budgeted. The varactor gates of the core and the bank now take their bias from vreg through a 93 kohm, 2 pF low-pass (0.84 MHz). In the ripple bench at tt, on the schematic bank, shorting that resistor gave -142 MHz/V at 10 MHz and -54.5 dBc, and the low-pass gave -118 MHz/V and -55.7 dBc. The gates' share at 10 MHz was about 24 MHz/V, half the first estimate, and the rest is the core's. At DC both read about -150 MHz/V. The regulator already rejects 26 to 28 dB at 10 MHz at the sign-off corners (ripple bench), twice the 13 dB that the supply sideband needs at 120 MHz/V, so the regulator was not changed.
- The vco bench kicked the tank with 1 mA and read the frequency from 3 ns on, so it never showed whether the core could start from noise, and at ss_m40 it read the frequency while the swing was still growing. A start-up run now kicks the tank with about 0.4 mV at codes 0 and 63 at vctrl 0.5 V and reports the loop gain as 1 + 2 Q sigma / omega0, from the envelope's growth and the tank's loaded Q from its admittance at the operating point with the core's negative conductance added back. With the 20-unit core the gain at code 63 was 2.20 at tt, 1.42 at ss_m40 (Q 7.06, envelope tenfold in 4.8 ns) and 2.54 at ff, against 2 (design review of the landed loop, F3). A core of 36 units with the fixed capacitor 20.1 um a side to give back the devices' extra capacitance gave 3.40, 2.39 and 3.65 with every range row held (vco bench, run ci17, stopped after its vco benches), at about 2.35 mA more core current at tt, and with R1 at 15.75 kOhm the bandwidth stayed centred (1.149 to 1.449 MHz over the corners, model bench bandwidth part, runs resize2). But the oscillator gain at the reset channel's code fell from 33.6 to 25.9 MHz/V at tt, and the model's settling run there settled at 15.54 us and held only 0.25 of its 2 us in 1900 cycles (run full/model_tt), where the 20-unit core settled at 10.13 us, so model_settled would have failed. The core went back to 20 units and R1 to 15 kOhm, and startup_gain stays in signoff/pending at 1.42 with that attempt. A wider core that keeps the gain (more base varactor beside it) is the next attempt.
- The frequency is now read only once the swing is within 5 % of its final value. At ss_m40 the old reading had put the gain spread at 9.1 % and the mid-window gain at 45.8 MHz/V; read after settling they are 4.3 % and 34.9 MHz/V, and 103 of the 130 runs there run longer than 7.5 ns.
- The vco bench's band runs read each frequency between 3 and 15 ns after a 1 mA kick, while the regulator and the varactor bias were still drifting (up to 0.2 MHz per ns at ss_m40), and at tt over the tail of the start-up's own frequency transient (about +0.15 MHz). A 20 mA kick now leaves the tank near its swing in the first cycle, the reading starts at 1.5 ns and each run stops once settled from 4 ns on, which took the band runs from 162,760 to 89,162 points at tt and from 218,167 to 99,052 at ss_m40 and moved the band's ends by 0.15 MHz at tt and up to 0.47 MHz at ss_m40 (runs before_* and cut3_*). In one trial the deck stopped a run that the post script then refused as not settled (code 39 at 0.5 V, ss_m40), because the two judged settling over windows anchored at different times; the deck now compares the window 2 to 3.5 ns before the end, as the post script does.
- The band walk's oscillator runs start from an .ic on the tank that leaves a varactor gate about 0.16 V low, and the gate relaxes through 18.6 kOhm with a time constant of about 19 ns, so the frequency still drifts while a run is read (1471.1 to 1469.7 MHz at the LO from 3 to 24 ns at code 24, tt). At that code a 10 ns start read the gain at the reset channel 9.8 % lower and an 80 ns start 3.5 % higher than the 20 ns start of today, and three codes in one run between -4.3 and +0.05 %. The walk keeps its 20 ns start, and the figures it gives stand in signoff/pending (osc_gain_settling) until the runs start with the gate at its operating point.

## Linear loop

- A fixed-point iteration for C2 from the filter's port admittances diverged at ss_m40 values. C2 is found by bisection.
- ngspice echo prints six significant digits, so subtracting the R3 current in Tcl lost precision. The difference is formed inside ngspice.
- A 1 ns settle at each vctrl level left window-end gains 9 to 15 % low. Each level settles 2.5 ns with a 5 ns dwell.
- Taking each code at the window end when it cannot reach the channel gave a least bandwidth of 0.52 to 0.73 MHz, because the varactor gain halves at 0.5 and 1.2 V. The bandwidth rows judge each code where the band search locks channels on it, and the window-end figures are printed beside them.

## Closed loop on transistors

- d_cosim gives 0 on every output until its first evaluation, a few hundred ps into the run. The regulator enable dipped to 1.1 V for 0.5 ns, which pulled the pass gate to the rail, and the first-stage slew (about 4 mV/ns) then let vreg sag to 1.13 V over 70 ns. The loop deck holds each logic output at its preset value for the first nanosecond.
- An initial condition on vreg made the operating point supply the oscillator from the initial-condition source rather than the pass device, so vreg fell at 6.5 mV/ns as soon as the run started. vreg is left to the operating point.
- In the first step pair vctrl fell from its preset value to about 0.2 V within four reference cycles at every corner, and at ff the correction had the wrong sign. Two causes were found. The detector came out of the operating point with dn set, so it read the first divider edge as 9.2 ns early, and the start phase was short of the 1.8 ns that the 70 uA bleed needs. The detector is now cleared while hold is high, the preset start releases the clear one reference edge before hold, and the reference edges are placed so that the divider lags them by the offset of the model's settled run at the same corner (256 model cycles from preset, the modulator's wander taken out, then a trim of at most 0.5 ns to the model's steadiest phase; a two-cycle transistor run measures the transistors' own release lag). The pair now locks at every corner.
- vctrl carries about 15 mV of ripple at the oscillator frequency on the varactor channels, so one sample a reference cycle gave 54 to 57 % of disagreement at tt. Both model and transistors are now averaged over 2 ns ending 0.5 ns before each reference edge (15.7 to 16.0 % for windows of 1 to 4 ns).
- The model's reference offset applied from cycle 1, which is the edge that releases the divider in the preset start, so it moved the release as well and did nothing to the phase. The loop bench places its own edges from cycle 2 on.
- Tolerance at tt, 3 warm-up and 25 measured cycles: reltol 1e-3 gave locked 1, a 14.3 mV drift and 15.8 % agreement at 713 s of CPU a run; reltol 1e-4 gave locked 1, 13.2 mV and 15.9 % at 1063 to 1125 s. The pair runs at 1e-3. A 10 ps maximum step cut the points by a third but rejected 845 of 5820 steps, so the step stays at 6 ps.
- Not mended: in model and transistors alike vctrl rises 85 to 125 mV above the fitted value over the first 3 to 5 cycles and then decays slowly, and the lags of cycles 2 to 4 run 0.2 to 0.6 ns above the settled mean. The lock cycles sit on the plateau, so the running mean stays within 25 mV, but the pair is not at its settled vctrl. We suspect the modulator's start from empty accumulators; no run has shown it yet.
- With C1 at 100 pF, C2 at 1 pF and the pump's capacitance in the model, the loop bench's agreement read 15.79, 19.81 and 10.78 % at tt, ss_m40 and ff (run s3), but the base runs' four-cycle means of vctrl moved 42.9, 66.8 and 27.7 mV over the ten lock cycles, against 25 mV, so locked read 0 at every corner (divider errors 0, corrections -20.6, -19.4 and -24.4 mV). The model's base run at ff shows the cause: after the preset start the modulator gives nint for five periods, so the divider walks 0.24 ns a period, the first three up pulses run about 0.54 ns longer than the settled pattern (3.19, 2.95 and 2.71 ns against 2.65, 2.40 and 2.16) and vctrl climbs 100 to 180 mV in three cycles before it falls back over some twenty; the transistors climb further than the model. Starting node A at the settled sawtooth's low point (95 mV below C1 at ff) left the model's climb as it was (its drift 18.4 mV before, 23.9 after), and a longer warm-up still left 31 to 53 mV at tt and ff within the 23-cycle runs, where the slow part follows R1 C1. Not mended: lock_tt and lock_corners are in signoff/pending. A start whose reference edges follow the modulator's walk over its first periods, or a modulator that starts in its settled state, is the next thing to try.
- At 6 ps the loop bench's transistor tank ran 0.43 MHz faster at the LO than at the fit's 6.8 ps, about 26 mV of vctrl, and a 12 ps pair stretched to match 6.8 ps instead drifted 20.51 mV at tt, because that offset had been cancelling part of an upward ramp of vctrl as the regulator's output rose by about 11 mV over the run (runs s12_tt and warp/*). The 16 ps pair is stretched to match the 6 ps pair, so the offset is still there; starting the regulator nearer its settled value was not tried.

## Logic

- ngspice vectors named ref, fdiv and en, made with let, were confused with the digital nodes of the same names ("different lengths", no wrdata). The vectors have other names.
- Icarus reported "sorry: constant selects in always_*" and ignored unique. always_comb now takes whole signals, y is a continuous assignment, and unique is gone.
- Verilator takes -G values as 32 bits, so FRAC_RESET = 1048575 stopped the build with WIDTHTRUNC. The build script checks each range itself and turns that warning off.
- The first latch check of the synthesis log matched the pass name PROC_DLATCH. It matches cell names only now, and it was shown to catch a deliberate latch.
- The first cell count came from an early optimisation pass (142 cells). The count is now read from the final statistics (935 generic cells).
- The modulator output first added a live carry on top of a 20-bit adder. It now sums only registered carries, which adds one constant fdiv cycle inside the modulator and leaves one adder on each path.
- Verilator sees no edge on an input that starts low, so a reset held from time zero left the flops at 0 instead of their reset values. The library is built with --x-initial-edge.
- Two d_cosim instances of the same library in one ngspice process crash (exit 139), even from two copies of the library. Every run that needs the logic has one instance, and the step pair runs as two processes.
- The logic bench's loop predicted a divider edge from the negative phase left between fdiv's rise and fall, and fired again and again at one instant (Icarus hung, Verilator reported DIDNOTCONVERGE). It predicts an edge only while fdiv is low.
- A testbench that starts rst_n at 0 gives no negative edge, so the fdiv-domain flops stayed unknown and the first search count read 0. The testbenches take rst_n from x to 0, and Verilator builds with --x-initial-edge.
- Icarus's $isunknown on a 19-bit concatenation returned 1 for known values. The reset test uses an XOR reduction compared with x.
- A failed search first parked with the divider running, so a new search after a ctrl write showed on no port. It parks with the divider in reset now.
- In the flattened flow, ABC turned the wide adders into ripple chains of maj3 or fa_2 cells, 0.7 to 1 ns a bit at the slow corner, and fdiv missed by 5.8 ns. The flow keeps the arithmetic operators wrapped (SYNTH_WRAPPED_OPERATORS, SWAP_ARITH_OPERATORS, OPENROAD_HIERARCHICAL) with no adder map.
- The band search's product of measured and nint, with its comparisons, runs into the sequencer's next state in about 14 ns at the slow corner against the 10.4 ns reference period. The result is read only in DECIDE, one cycle after measured loads and never in the cycle after a write of nint or frac, so the constraints give these paths two cycles, and the logic bench's monitor fails any DECIDE or read of nint or frac whose source changed on the edge before (147 DECIDE captures and 9 reads checked, none failed; a scratch copy that enters DECIDE on the edge that loads measured gave 133 failures). The first exception, from every nint and frac flop, also covered each flop's own reload through its enable mux, which must settle in one cycle after a write, so those paths are held to one cycle again.
- rst_n's removal check failed by 0.63 ns against the port clock. Once the clock tree is built, the reference-domain input delays count from a register's clock pin, which assumes rst_n and preset come from logic on the chip's own reference tree.

## Behavioural model

- A quadrature oscillator under trapezoidal integration ran 0.8 % slow at 20 points a cycle, by an amount that changed with the step. The oscillator is a phase integrator now.
- An absolute phase state reaches 1.5e5 cycles in 100 us, where the relative tolerance allows about 150 cycles of error. Only the offset from the target frequency is integrated.
- The phase node had no DC solution and went to 1e6 after gmin stepping. It is held at its starting phase while time is zero.
- adc_bridge samples only at time points, so edges came up to a step late. Each step is limited to end just past the next crossing, with the maximum step at 1 ns, and edges are exact to 1 fs at constant vctrl.
- The first XSPICE divider raised fdiv a full period after reset release, so the detector pumped up for a whole cycle, vctrl went to 1.7 V and the loop slipped ten cycles. The divider copies the cell's reset now, and the first up pulse is 1.5 ns.
- A .dc sweep of the pump took 3 minutes because of gmin stepping at every point. A slow transient ramp takes 33 s.
- The oscillator drifted while being characterised because vreg creeps after start-up. Each characterisation run starts 40 ns in, and the remaining error is about 3 % of the gain.
- 1 us windows read about 40 kHz of error from the modulator's phase wander. The settling test uses 1024-cycle windows of cycle-averaged phase, with a floor of about 500 Hz.
- Stepping the code search one code at a time took six full sweeps. The code is bracketed with short runs at 0.85 V, then swept three times.
- A hold fitted on the old pump (0.13 mS towards 1.39 V) lifted node A by about 110 mV during hold. The fit on the present pump gives 0.83 V, and the lift is gone.
- At the aligned close after the band search, and at the preset start, the model's vctrl dipped to 0.14 V at tt (preset start 0.32 V) for about 0.15 us. Short preset runs at tt with the revised filter split the causes. Every divider period after the release shortened the lag by 0.2 ns for five cycles (seven after a search), because the modulator's three-cycle carry pipeline and its ratio register give nint for its first four periods, 4 frac / 2^20 LO cycles short of the mean ratio, and after a search the mode synchroniser adds two more. Reference edges moved 0.6 ns early from the third on, which makes up the first edge's shortfall against the bleed's 1.9 ns offset, raised the dip to 0.56 V; 1.7 ns early, which also makes up the modulator's start, held vctrl between 0.90 and 1.04 V; the bleed switched on from the start instead of at the release still dipped to 0.33 V. The modulator's enable is now preset while the divider is held in reset, so every close starts it from the divider's first edge as the preset start does. Extra LO cycles in the periods after the first, round(0.88 + 4 frac / 2^20) of them, then kept the model's preset run at tt above 0.81 V and the lock from reset above 0.74, 0.66 and 0.64 V after the close (scratch runs; 0.696, 0.662 and 0.534 V in run ci9), but in ci9 the transistor pair with them drifted 39, 46 and 49 mV over its lock cycles against 25 mV (6 to 10 mV in the model) and its agreement read 23.5, 16.6 and 29.3 %, so lock_tt and lock_corners failed. The transistor divider probably takes the extra cycles one period from where the model's divider does; no run has shown it yet. The extra cycles are out again, so the close dips as the preset start does (0.32 V at tt in the model), inside the 0.1 to 1.6 V over which the oscillator is now characterised.
- The lock from reset at three channels showed the close at its worst. On the logic of commit 49f76a1 (model benches with only the fit and the locks, runs lock3/before_*), vctrl fell after the close to 0.093 V at tt and 0.085 V at ss_m40 at 1492 MHz, below the 0.1 V over which the oscillator is characterised, so those runs failed; at 1472 MHz it fell to 0.250, 0.316 and 0.142 V at tt, ss_m40 and ff. The two causes are those found before. The modulator's carry pipeline and ratio register gave nint for its first four periods, 4 frac / 2^20 LO cycles short of the mean ratio (about 2.2 LO cycles, 1.5 ns of divider phase, at 1492 MHz), and the divider's first edge came about 0.6 ns short of the bleed's 1.9 ns offset. Both are now mended in skilo_ctrl. Before every close the sequencer runs the divider for eight reference cycles with the modulator on, the detector cleared and vctrl held (FILL), then resets it and releases it on a reference edge as before, so the modulator's delays hold its own carries when the loop closes. The preset start has no fill, so the modulator leaves reset in the state that four steps on the reset word give. The ratio that the modulator gives on the divider's first edge after a release is one LO cycle longer. The divider loads each ratio one period after it is given, so its edges from the third on lag by the bleed's offset and the second comes about 0.9 ns early, a single short up pulse. The earlier attempt with extra LO cycles in several periods (run ci9) added round(0.88 + 4 frac / 2^20) cycles on top of an empty pipeline, and the transistor pair, whose reference edges did not yet follow the divider's walk, drifted past its bound; here the pipeline is full and one cycle is added. The logic bench checks the first four ratios after every close and after the preset start against its own transcription of the modulator, and that the modulator had run three or more steps before the release; the logic of 49f76a1 fails that check in every case with a close. With the mend (runs after/lock_*, same benches) the least vctrl after the close and the lock times are:

  | Corner | Channel (MHz) | Least vctrl before (V) | after (V) | lock_time_us before | after | Band |
  |---|---|---|---|---|---|---|
  | tt | 1452 | 0.478 | 0.760 | 90.58 | 89.75 | 30 |
  | tt | 1472 | 0.250 | 0.705 | 90.46 | 88.13 | 24 |
  | tt | 1492 | 0.093 (failed) | 0.780 | 91.63 | 86.25 | 19 |
  | ss_m40 | 1452 | 0.319 | 0.689 | 90.00 | 91.79 | 16 |
  | ss_m40 | 1472 | 0.316 | 0.642 | 92.46 | 92.38 | 11 |
  | ss_m40 | 1492 | 0.085 (failed) | 0.602 | 92.42 | 89.50 | 7 |
  | ff | 1452 | 0.354 | 0.739 | 89.29 | 87.21 | 48 |
  | ff | 1472 | 0.142 | 0.669 | 90.17 | 88.42 | 41 |
  | ff | 1492 | 0.120 | 0.516 | 90.33 | 88.38 | 35 |

  The figures of the failed runs were read back from their own waveforms without the range check. The lock times fall by up to 5.4 us where the dip was deepest, but at ss_m40 the settling from the 0.85 V hold to 0.71 V after the close still takes 10.5 us at 1472 MHz, so the worst lock time stays near 92 us, short of the 85 us aimed at. The lock output still rises at 124.8 us at every channel and corner.
- With the mended close the settling run (trtol 2 with device bypass, 1900 cycles) did not settle at tt and ss_m40 (runs after/model_*): the LO error over 8 us windows fell within 1 kHz by 9 us and then wandered to -1.02 kHz at 15 us at tt and -1.42 kHz at ss_m40, while ff settled at 8.9 us. The same deck at tt carried on to 26 us wandered to -1.26 kHz between 15 and 18 us and came back. The same deck at trtol 1 settled at 9.75 us and stayed within 0.6 kHz, and at trtol 2 without bypass it settled at 9.96 us within 0.55 kHz, each for about 1.4 times the CPU (runs exp/trtol1, exp/nobypass and exp/long). The wander is the solver's, not the loop's, so the settling run now runs at trtol 1 with bypass. The old close happened to keep its excursions inside 1 kHz (-0.82 kHz at 12.5 us at tt in run lock3/all_tt).
- The logic bench's lock_1452 case expected the code nearest 1452 MHz at the hold level (38), but code 39 lies 0.5 MHz above the keep threshold, so the search ends on either by the rounding of its count, and with the start cycles it ended on 39. The logic bench now expects the code that the keep rule gives with each count rounded down or up, as the model bench's bandwidth rows do.
- With the filter's zero at 1.2 us the settling run's LO error over 8 us windows fell below 1 kHz at 8.1 us at tt and 7.6 us at ff (1500-cycle runs with R1 at 14 k), but at ss_m40 it fell to 815 Hz at 8.75 us and then wandered between 0.9 and 1.44 kHz to the run's end at 11.5 us, so that run did not settle. A pump alone at ss_m40 held its bleed and up currents within 0.01 % over 20 us after the release of hold, so the wander is not a bias drift in the pump; the behavioural loop's lock from reset at ss_m40 stayed within 400 Hz over the same windows. The settling run stays 1900 cycles long, and in run ci9 (R1 at 15 k) it settled at 9.21 us at ss_m40 and held 6.6 us.
- Not mended: the oscillator's reading at a code and vctrl depends on how vctrl got there, because the varactor gates take their bias through 18.6 kohm and the 93 kohm, 2 pF low-pass and settle over tens of nanoseconds. At tt, code 25 at 0.85 V read 1471.40 MHz when held from the operating point, 1470.34 MHz at the end of a sweep from 0.4 V at 4 ns a level, and 1469.88 MHz from 0.1 V. Extending the sweeps to 0.1 V moved the preset code at tt from 25 to 24 and the worst fit error from -0.37 to -0.53 MHz (the old cubic on the same points gives -0.54), and the fit reads about 1.3 MHz below the band sweeps. A static law would need each level from its own operating point, or dwells of several tens of nanoseconds.
- OpenVAF rejects array parameters, so lo.va holds the preset code's table as scalar parameters, with one macro a segment, up to 16 points.
- eprvcd writes edge times to 1 ps, which over a third of a microsecond reads up to 3 kHz off, so the digital oscillator's test allows 5 kHz at points tens of kHz to MHz apart.
- The fit first took the code predicted from the bank's end codes, swept it and its neighbours, and swept one more code when the sweeps' own centre points put the nearest code at the edge. A sweep reads 0.85 V about 1.5 MHz lower than a run held there from its operating point, so at tt in run ci9 the sweeps moved the preset from 25 to 24 and a fourth sweep of 589 s ran after the first three. The preset is now the nearest of the three sweeps, compared only with one another.
- The vco bench at 7.5 ns a run (4.5 ns of record) read kvco_spread 2.95, 9.13 and 2.47 % at tt, ss_m40 and ff in run ci9, against 2.9, 7.3 and 2.5 % at 9.5 ns in ci6, while the band and overlap figures stayed within 2 MHz and 0.2 %. kvco_flatness is a stretch row, and the runs stay at 7.5 ns to keep a CI run's CPU down.
- 288 cycles of the settling deck took 888 s of CPU with ngspice's default solver and 783 s with KLU, side by side, with vctrl within 2.9 mV; a 20 ns oscillator characterisation run took 55 s and 48 s. The model and characterisation decks use KLU.
- The settling run on the transistor detector and pump costs about 5 ms a time point, and the oscillator at the LO rate keeps the step near 40 ps, so 1550 cycles took about 35 minutes of CPU (run ci1). With the pump removed the same deck takes a twentieth of that. The model bench timed out at its first 30-minute limit at ff on a loaded machine, and under the whole CI load it took about 50 minutes.
- ngspice sets trtol to 1 whenever an XSPICE device is in the circuit ("Reducing trtol to 1 for xspice 'A' devices"), seven times tighter than SPICE's default, and .options trtol does not change that; the variable xtrtol does. At trtol 7 the first 58 cycles of the settling run at tt kept vctrl within 8 mV of trtol 1 in 0.45 of the CPU, and the loop bench's pair at tt gave the same figures as run ci1 (locked 1, correction -14.13 mV, drift 14.26 mV, agreement 15.83 %) at 520 and 544 s of CPU a run against 796 and 782 s, so the pair runs at trtol 7 now. Over a whole settling run, though, trtol 7 made the LO wander by 1.3 to 3 kHz over 4 us windows, and by up to 2.2 kHz over 8 us windows, where trtol 1 settled smoothly (2000-cycle scratch runs at every corner), so it was not taken there. With the digital oscillator below, trtol 2 settled at the same times as trtol 1 over 8 us windows (11.71 us at tt, 10.88 us at ff) in 0.74 of the CPU, and trtol 3 left tt 1.25 kHz off from 14.8 us on, so the settling run runs at trtol 2.
- The settling run now drives the divider from XSPICE's controlled digital oscillator, fitted as lo.va is and tabulated every 5 mV at the preset code, because lo.va's analog output needs two time points each half LO cycle, each of which solves every transistor of the detector and pump. Alone, on a vctrl of 0.85 V plus a 1 MHz, 100 mV sine, its edges stayed within 1.4 ps of lo.va's over 3 us. With 1 ns steps at trtol 7 the detector lost a reference edge two cycles in (its dynamic nodes) and the loop slipped cycles; at trtol 1 or 2 the same steps tracked lo.va's run within 6 mV over 58 cycles, and the digital oscillator took 0.6 of lo.va's time at trtol 1.
- Over 4 us windows the LO error of every settling run, whatever the oscillator or tolerance, dips to -1.1 to -1.6 kHz near 14.5 to 15 us at tt and ff and comes back by 17.5 us: a wander of about 3 ps of LO phase. The undershoot at ff in run ci1 (-1046 Hz in the last window) was this wander, not the step's tail. The settling run is now judged as the lock from reset is, over 8 us windows, on which the 2000-cycle runs at trtol 1 settled at 11.71 (tt), 12.75 (ss_m40) and 10.88 us (ff) and stayed within 650 Hz, and the run is 1900 cycles long so that ss_m40 holds its 2 us.
- A charge tolerance of 1e-13 (ten times the default) cut the settling run to 206,000 to 225,000 points and about 1,400 s of CPU, but the loop then failed to settle at tt and ff (vctrl ended near 0.15 V, 5 to 7 MHz off), and ss_m40 ended 1108 Hz off. The default stays. KLU gave nothing, because it is already the default, and reltol 2e-3 saved 8 %.
- A tolerance scan of the settling run, 100 reference cycles of the tt deck of run ci4 on the digital oscillator at trtol 2, each variant alone on one core of this machine, against the default (13,455 points, 80 s). The 2 ns step drives vctrl down to 0.26 V for about 40 cycles, and that excursion is where looser tolerances fail: reltol 3e-3 and 5e-3 and chgtol 3e-14, 5e-14 and 1e-13 all slipped cycles and sent vctrl to about 1.6 V within 20 cycles of the step. reltol 2e-3 (9,708 points, 61 s) and chgtol 2e-14 (10,433 points, 58 s) kept vctrl within 2.5 mV and the divider's edges within 4 ps of the default, a quarter off the CPU one step short of a slip, so neither was taken. bypass=1 (63 s) moved the edges by 21 ps and vctrl by 8 mV, gear took 116 s, and abstol 1e-10 gave nothing. The run's length is set by the loop: from 4.7 us on, the LO error over 8 us windows decays with a time constant of about 1.9 us (55.8 kHz at 4.7 us to 10.2 kHz at 7.9 us at tt, run ci4), the tail of R1 C1, so a 2 ns phase error needs about 12 us to read within 1 kHz, and the hold and half a window follow.
- Keeping the divider in every oscillator sweep tripled the CPU time. It is measured once, in a 44 ns run released at 3 ns.
- The fit ran its eleven characterisation runs one after another, about 3 minutes before the settling run could start. The bank's four end codes, the three sweeps and the pump now run side by side. Each launch rewrote the folder's .spiceinit, and in run ci3 the pump's run at tt read it half written: it ran without numdgt, ngbehavior=hsa and num_threads=1, printed 8 digits and read the off currents 1 % apart, which moved lock_time at tt from 92.83 to 92.71 us. The file is now written under another name and renamed; run ci4 read it whole in every run of every corner.
- The ripple bench's band search first ran as one transient that paused at each count. At ss_m40 a code measured just after a bit switched off read 4.7 MHz low and took about 200 ns to recover, and the search chose code 10 with node A at 0.56 V where a longer run reads code 11. Each count is now a short run of its own from the operating point, read over 14 tank periods from 15 ns. Such a run still reads 2 to 3 MHz above the settled oscillator (tt, code 32: 2890.4 MHz at 15 to 20 ns, 2888.3 MHz at 197 ns), so a decision as thin as ff's (code 42 kept 0.29 MHz above the threshold) is uncertain at that level.
- In a .control block, let vectors vanish when the next tran makes a new plot, delete all on a paused run removes the save list, and reset drops saves. The ripple deck keeps its search state in the const plot and issues save again after each reset. An alter of a bit source that named a parameter the deck no longer had gave "no assignment found" sixty times, and signoff voided the run.
- The ripple bench first fitted the LO phase from time zero and read I and Q 6 dB apart (-47.7 and -53.6 dBc) with -59 MHz/V of pushing, because vreg dips by 12 mV when the oscillator starts. The fit now leaves out the first 150 ns; a fit from 100 ns reads within 0.1 dB of one from 200 ns.
- The sideband run's reading depended on where its phase fit began: from the same 400 ns run at tt, fits from 30 to 100 ns read -62.6 to -75.4 dBc, because the swinging oscillator draws about 1.6 mA more from vreg than at the operating point (1.91 mA at ss_m40), and vreg dipped 12 mV and was still 0.3 mV low at 350 ns (scratch runs sbA). A first 8 ns run now measures that step, and a current source carries it at the operating point and hands it to the oscillator in the first nanosecond; fits from 60 to 100 ns then read -69.55 to -70.39 dBc (scratch runs sbG), and the run is 260 ns with its fit from 60 ns, against 300 ns from 100 ns (spur_dbc -68.64 to -69.55 dBc at tt and -64.28 to -63.19 dBc at ss_m40, runs before_ripple_tt, after_ripple_tt and sbss).
- Straight-line zero crossings read a synthetic -120 MHz/V of pushing as -122.7, because the interpolation error follows the phase. Each crossing is now placed on a local cubic, which reads -120.1.
- Pushing taken from the rail run read -160 MHz/V, because the rail also reaches the tank past the regulator (the bit buffers, the converter and the LO buffers). With only the regulator's supply rippled the LO read -58.5 dBc, with everything else rippled and the regulator quiet -67.6 dBc, and -55.8 dBc with both. The pushing now comes from a second run with the ripple on the bandgap source, where only vreg moves.
- On the extracted bank, runs of 600 ns and 400 ns took 653 to 676 s of CPU a corner under load. Two 350 ns runs, the last two 10 MHz periods of each fitted, take 486 to 513 s.
- On the schematic the bank's carry figure was 0.304, 0.105 and 0.524 LSB at tt, ss_m40 and ff, so ff missed the 0.5 LSB bound before anything was drawn. Every bit and segment has the same minimum plate pulls (XD, XU; the long XU's channel alone is about 14 fF when it is on), which are a larger share of a small binary bit's plate, so the binary steps came out low against the 8-unit segment. Removing the pulls from the binary bits of a scratch netlist brought ff to 0.216. The binary bits' capacitors are now 1.8 % longer a side, which put the extracted bank at 0.008, 0.177 and 0.200 LSB (2.5 % had over-shot to -0.30 at ss_m40).
- The first floor plan of the bank put the tank capacitors at the outer edges with trunks between them and one multi-finger switch a bit. Each plate had about 24 um of line whatever the bit's size, so the small bits carried several times a segment's plate capacitance per unit, and the carry figure was 0.550 at tt and 0.795 at ff. The capacitors now sit against their switch, the pulls under the plates, and each switch is an array of three-finger units, so the plate wiring scales with the bit.
- The first layout also weakened the segment varactors: with the gp and gn trunks beside the others and 27 um gate lines in every row, gp had about 55 fF to ground and a segment varactor's swing fell from 13.5 to 10.0 fF at tt. The trunks now run under the tank buses with the varactors on them, which gives 11.3 fF.
- Magic's MIM generator clamps a side at 30 um unless told otherwise, so the 32 um gate-bias capacitor was drawn short. The layout script passes a 40 um limit.
- Magic's extraction adds a coupling between the two plates of every MIM (about 84 aF/um2 and edges) on top of the kit's device, 9.5 fF on a lone 10 x 10 um capacitor beside its 200 fF. It lowers the extracted carry figure (about 0.416 LSB at tt without it, 0.365 with it, on the untrimmed bank) and adds to the tank's fixed capacitance. The sign-off netlist keeps it.
- On the extracted bank code 0 carries about 100 fF more than on the schematic, the steps are about 5 % smaller and a segment's Q at code 0 falls from 34 to 28 at tt. The oscillator moved down by 90 to 105 MHz and its gain by 7 to 8 %, so the loop locks about eight codes lower (25 at tt instead of 33), and vctrl starts near 0.95 V, where hold pulls node A towards 0.85 V: node A now moves -26 mV at the release in the loop bench at tt, against -8 mV on the schematic bank.
- Device bypass (bypass=1, which skips a transistor's evaluation while its terminal voltages hold still) on the settling run at tt, 1650 cycles of run ci9's deck, the two runs side by side: settled at 8.25 us against 8.71 us without it, final error -447 against -307 Hz, the last window's mean vctrl equal within 0.01 mV, and 1460 against 2429 s of CPU (the second ended under a heavier load). The tolerance scan of the third attempt had seen the edges move 21 ps and vctrl 8 mV over 100 cycles; over the whole run the settling figures moved by less than 0.5 us. The settling run now uses bypass. The oscillator decks gain little from it (a 24 ns centre run: 127 against 119 s, 0.16 MHz lower), so they do not.
- With C1 at 100 pF and the pump's capacitance on node A the settling run at ss_m40 (model bench, run s3, 1750 cycles) fell through 1 kHz at 10.8 us, undershot to -1.15 kHz at 13.5 us and was within 1 kHz again from 13.8 us, so it held only 0.4 us and read settled 0. The run is now 2000 cycles long (20.8 us).
- The filter-value run took three operating points of fourteen oscillators, one for each ac analysis (232 s of CPU at ss_m40 in ci9). One sweep of a point a decade from 1 kHz to 1 MHz takes one, 35 s, and gives the same values to every printed digit.
- In run ci9 the model bench's band sweeps ran one code after another, 36 minutes at ss_m40 beside the settling run. They now run two codes of each direction side by side, which sweeps at most one code more a direction.
- The ripple bench's pushing run repeated the 350 ns sideband run with the ripple on the bandgap source, about 40 % of the bench, and in the CI run of commit 8c92e34 the bench at tt had not finished after its 60 minutes. The pushing now comes from one 22 ns run with the bandgap 10 mV higher at the same code and node A, against the last tuning run: -150.5 MHz/V at tt (run s1), the figure at low frequencies, where the old run read -118.6 MHz/V at 10 MHz, at which the varactor gates' bias low-pass takes part. The sideband run's fit now starts at 100 ns, in a 300 ns run. The bench took 764 s of CPU at tt (362 s for the short runs, 402 s for the sideband run) and read -56.57 dBc.
- ngspice's "Total analysis time" is the analysis's elapsed time, not its CPU: a pump characterisation on the loaded machine printed 251 s against 118 s of user and 8 s of system time (/usr/bin/time). The "cpu_s" of a run's log and the analysis times in the README's tables are therefore elapsed times, which grow with the load; bench_cpu_s counts the children's CPU from their resource usage.
- Run ci12 (commit 550ee97) lost its three settling runs to the kernel's out-of-memory killer (exit 137 at 19:04 UTC): 72 crossings-model runs that had been stopped with SIGSTOP to keep them out of the CI's way still held 10.4 GB, and the CI's own 63 ngspice processes another 11.6 GB of the 24 GB. A stopped run keeps its memory; runs beside CI are ended, not stopped.
- The transistor pair still drifted after the preset start with C1 at 100 pF (run ci13: 30.1, 58.5 and 28.3 mV against 25). Two causes, split with the pair's own waveforms at tt. First, the modulator's pipeline: its output is delayed three periods, so the divider runs at the integer ratio for its first periods and its edges 2 to 4 lag the periodic reference by 0.68, 0.45 and 0.23 ns more than their settled mean, three long up pulses that lifted vctrl by 100 to 180 mV. The reference edges of the pair now follow the divider's wander over those edges, from the modulator's own ratios in the model's long run (loopdeck::walk): with that alone the model's base run drifted 3.2, 2.4 and 4.2 mV at tt, ss_m40 and ff against 18.2 mV at tt before, and the transistors 39.6 and 63.5 mV at tt and ss_m40 (run w1), with agreement 11.0 and 8.3 % against 23.3 and 20.7.
- Second, the bleed: switched off at its source while hold was high, it came back after hold fell at 59 uA within 5 ns, 66 uA at 40 ns and 70 uA only after about 150 ns (the pump alone, node A held at 0.99 V, tt), because the step at its source coupled through the source device's 1 pF gate into vbn, which every down slice shares. For the first ten or more cycles after the release the loop then saw about 10 uA less bleed than the model, and node A rode 40 mV above the model's. The bleed now flows all the time and is steered into out or into a dummy cascode by hold, as the slices are: after hold falls it reaches 68.5 uA within 2 ns and 69.6 uA within 5 ns (steady 69.94 against 70.09 uA before). With both mends the pair at tt, ss_m40 and ff (run w2) drifted 14.2, 15.5 and 18.1 mV, locked 1 at every corner with no divider errors and corrections of -26.0, -25.1 and -27.3 mV, and the model agreed within 9.46, 3.12 and 12.88 %.
- With the bleed steered, ss_m40's settling run stayed within 1 kHz from 12.75 us (run ci15, 2000 cycles), where 13.8 us had set the run's 2000 cycles. The settling figures of ci15's three runs, computed again from their first 1900 cycles (19.8 us), gave the same settling times with 5.67, 3.04 and 5.75 us held (the 2000-cycle figures came out to the digit), and from 1850 cycles 5.13, 2.50 and 5.21 us. The run is now 1900 cycles: the settling time, the 2 us hold and half a window are 18.75 us at ss_m40, and 1 us is left beyond it. Model benches of 1900 cycles (run w4, the three corners side by side) gave exactly the figures of the cut runs, the settling runs taking 1417, 1534 and 1411 s elapsed.
- The first budget took the divider's phase error against the sample mean of the ratio, which left a ramp as large as the modulator's span over the record and read as -83 dBc/Hz at 10 kHz at I/Q. The error is now taken against the word the modulator was given each cycle (frac plus the dither bit).
- The budget's first run at tt spent 58 minutes of Tcl CPU inside an early version of the oscillator-noise analysis, reading one raw file every five minutes, and was stopped. The analysis now reads each file once; the same work took under 10 minutes on a fresh run.
- The landing run of commit 390951b failed: the model bench at tt stopped with "ngspice failed on NAME", a message that named neither the run nor its cause, so which run failed is not known. Its signoff/skilo.toml took 2641 s. Three runs then held far more memory than a bench's share of the machine's 24 GB: the oscillators' load on vctrl, fourteen oscillators with their regulators in one ac run, took 3.7 GB (and the bandwidth bench ran the same deck beside the model bench), the settling run kept every node of the detector and pump, 3.2 GB by its end, and the oscillator-kick run of the budget kept every node of the oscillator. Each run now keeps only the nodes it writes (the settling run at tt held 0.29 GB, run exp/save/full, with the same 329,546 points), each oscillator's load is its own run (0.29 GB and about 1.2 s, against 35 s for the fourteen together, with the same loads to every printed digit), and a failed run's message names it, its exit code (137 for a kill) and the first error line of its log. The largest process of run ci21a held 0.77 GB.
- The first test of the search-top figure read 3009.2 MHz from a record written at 3011.5 MHz. The record's edges lie on its sample grid, a tenth of a ck period, and rounding moves single edges by a step. The test allows 5 MHz now, which still catches a factor of two.
- With the divide-by-two's clock gates at 0.65 of vreg, the divider's first edge after release moved (first_edge_ns 0.479 to 0.805 at tt in the mmd bench), and the least vctrl after the close at 1492 MHz fell from 0.780 to 0.488 V at tt and from 0.516 to 0.470 V at ff (runs ci21a and ci21b), inside lock_vctrl_min's 0.45 V but with little to spare. The other locks and every binding row moved little (README, run ci21b).
- The first charge-law run read the pump's current into the filter with node A free. The pump's output capacitance, 2 to 4 pF beside C2's 1 pF, stood at a different voltage at each cycle boundary, so part of each pulse was counted in the next cycle: the slope read 186 uA against 396 uA and the bleed 34 uA against 72 uA. Node A is now clamped to its level before a locked pulse from 5.7 ns after each reference edge until 1.6 ns before the next, and the law reads 392 uA and 71.7 uA at tt (run f8/tt).
- Measured once each, outwards from lock, the charge at one lag drifted about 3 fC over the 38-cycle run, and with a turn that put two of the shortest pulses in a row the two passes disagreed by up to 5.3 fC there (ss_m40), because the shortest pulses carry some of the cycle before. Each lag is now measured twice, at times even about the run's middle, and a lag below lock always follows its mirror above. That gave bends of 0.84, 0.26 and 1.34 % at tt, ss_m40 and ff, against 1.00, 0.67 and 1.26 % (runs f8/first/* and f8/*). Held within 10 mV, node A changed the bend by less than 0.1 points (runs f8/stiff_*), so the bend comes from the short up pulses, under about 1 ns, which deliver 2 to 10 fC less than the straight line.
- The design review's fractional line of about -46 dBc at 1472 MHz from a 0.2 % bend was not reproduced by the budget's own loop: a law bent 0.2 % at 1.4 ns gives a 0.20 ps fold and no line above the modulator's own -78 dBc, and a 2 % bend gives -65.3 dBc. Whether the review's figure was a tone or the top of the folded noise was not traced there either.
- Oscillator start-up, second attempt. At ss_m40 the 20-unit core's nfets have a threshold of 0.683 V against a 0.730 V common mode, so they run near weak inversion with 0.55 mA a side, and (gmn + gmp) / 2 is 7.68 mS against 12.24 mS at tt, while the tank's loss at code 63 barely moves with the corner (5.35 against 5.51 mS). The regulator is not the limit (29 mV of dropout). More units alone lowered the oscillator's gain at the reset codes by about 13 %, because the larger swing flattens the base varactors' large-signal curve. A 34-unit core with the base varactors at 16 units instead of 14 and the fixed capacitor at 19.63 um a side instead of 22.22 keeps the gain at the reset channel's code within 3 % of the 20-unit core's and gives startup_gain 3.32, 2.32 and 3.58 at tt, ss_m40 and ff, and at least 2.115 at all 40 crossings and the six named ones (least at ss_hv_m40_phigh, where the 20-unit core never settled within 30 ns), with the range, overlap, flatness (5.3 to 7.4 %) and bandwidth rows held (runs su/A_vco_*, su/A_bw_* and su/x/*). The model bench on that core met every row at tt, ss_m40 and ff, with the settling run settled at 9.83 us at tt (runs v/model_*), where the first attempt's 36-unit core with its 23 % lower gain had settled at 15.54 us. The pushing at vreg rose from -160 to -234 MHz/V at tt, which raised the budget's regulator term from 0.74 to 1.13 ps. The loop bench then failed lock_corners at ff: the transistor run's vctrl drifted 28.6 mV over the lock cycles from preset code 37 (vstart 1.04 V, node A pulled 112 mV at the release, run v/loop_ff), against 25. The loop bench keeps the code that the bank's end codes predict, where the model bench takes the nearest of three swept codes (36 at ff). With the loop bench sweeping the three codes too, ff started from code 36 at 0.88 V and still drifted 26.8 mV (run v/loop2_ff), while tt and ss_m40 drifted 18.1 and 7.7 mV (20-unit core in run ci21b: 15.2, 15.0 and 14.6 mV). Over the lock cycles vctrl climbs from the model's vstart towards the transistors' own locked vctrl, about 70 mV higher at tt, which points at the sweep-based fit reading the held oscillator low. That was not mended in time, so the core stays at 20 units and startup_gain stays pending with this second attempt.
- Oscillator start-up, third attempt. On the 34-unit core of the second attempt, the loop bench's transistor run at ff started node A and C1 at the vctrl where the model's own run holds the preset code's LO on the channel (0.9276 V) instead of the fit's vstart (1.0395 V). The start moved the wrong way: over the lock cycles the LO ran 2.5 to 3.8 MHz below the channel (mean -3484.7 kHz), vctrl drifted 34.96 mV against 25, locked read 0 and the agreement 10.89 % (run su3/loop_ff, 2898 s of CPU). The transistors lock above the fit's vctrl, not below it, so the start is not the cause of the second attempt's drift, and the core stays at 20 units. After three recorded attempts startup_gain stays in signoff/pending at its best figure on the present core, 1.42 at ss_m40.
- The ripple bench with the detector, the pump at code 1 and the filter in lock took 764 s of CPU at tt against 238 s without them (run f7/final_tt). The detector and pump sat in every short run of the band search, the lock-offset runs carried the whole oscillator and LO chain, and the pump's path came from a second 300 ns sideband run. The bench now runs three decks from one script: the search without the detector and pump, which ends on the same codes and tunings as before, the lock-offset runs with only the detector, pump and filter, and one sideband run with everything. Each path's share is the ripple at its node in that run times the oscillator's static gain from that node: for vctrl from a 22 ns run with node A 10 mV higher (36.1 MHz/V at tt), for vreg the pushing. At tt the pump's share reads -58.8 dBc against -58.0 dBc from the second run, and the bench takes 373 s of CPU (run f7b/tt_8). The two shares added with their phases read 0.4 to 3.5 dB above the measured sideband, because the static pushing overstates the pushing at 10 MHz.
- A deck's runs on the circuit as ngspice first reads it took 10 to 20 % more CPU than after a reset, with the same points and iterations (matrix load 15.9 s against 13.9 s). Each ripple deck now resets before its first run.
- The lock from reset on lo.va took 530,000 to 740,000 points a channel (93 to 148 s of CPU each in run ci22), because lo.va's analog output needs two time points each half LO cycle. On XSPICE's digital oscillator driven by lo.va's fitted law from vctrl and the bank bits it takes about 411,000 to 422,000 points; with steps of up to 1 ns the oscillator's phase then wandered by 1.3 kHz over 8 us windows after the lock, against 0.5 kHz on lo.va, so its steps are held to half an LO cycle. Every lock time read the same except three channels, which moved by 0.04 to 0.12 us (runs lock_tt and exp/ab_*).
- Most of the settling run's 190 time points a reference cycle come from the transistor detector's and pump's switching (the delay chains, the reset and the pump's switches, in steps of 5 to 20 ps at trtol 1), not from the oscillator's and divider's edges, which are events: a maximum step of 3 ns in place of 1 ns saved 17 of 4,879 points. Judging the divider's lag instead of the LO error did not allow shorter windows, because the 1 to 3 kHz wander over 2 us windows is the loop's own.
- The oscillator-kick run read the impulse sensitivity function 4 cycles after each kick, because the amplitude settles with a time constant of about 1.1 cycles and drags the phase meanwhile. Read 1 cycle after the kick with that tail fitted as a decaying exponential, the function came within 0.7 % rms of the 4-cycle reading on the same kicks, against 5 % without the tail, so 20 kicks 5 cycles apart at 100 points a cycle now serve for 36 kicks 10 cycles apart at 200 (15,154 points against 77,597 at tt, -124.96 against -125.03 dBc/Hz at 1 MHz).

## CI time

- Eighteen attempts, from run ci9 to run ci30, scheduled the same runs instead of cutting them: niceness classes for the settling run, the fit and the transistor pair, then eight simulation slots shared by the benches (scripts/slot.sh) with first and later classes, a wait on the machine's runnable count, a bounded yield, first-come order and an urgent class. Each moved CI by a few minutes either way (43.8 to 50.6 minutes and 18,815 to 23,269 s of CPU on this machine), because the run was bound by its CPU, and every wait that favoured one bench starved another: on a slower machine the bandwidth bench's runs waited for a slot until its 60 minutes ran out, so the pump fault caught nothing (runs ci24 and ci25, the landing of commit 8c4436e after 6,904 s, and a clean-clone run of commit b1cb7a6 that took 1 hour 59 minutes and 53,400 s, SIGNOFF FAIL). signoff also starts a configuration's benches in the order of the specification's rows, so the pump's 93 mismatch runs come before the mmd and loop benches whatever the [[bench]] order. The cause was a CPU-bound run scheduled instead of cut. The slots and the niceness classes are gone, signoff runs as many benches as the machine has cores, each bench keeps a few runs going, and the benches simulate less: the lock from reset on the digital oscillator, the loop pair at a 16 ps step, band runs that start near their swing and stop once settled, 20 kicks for the impulse sensitivity function, a shorter band walk, five points of the pump's window and a 15 ps step in the mmd bench. Run ci32 (clean clone of commit 07bd2c0, quiet machine) took 45.7 minutes and 17,820 s with three runs at once in the model bench and four in the vco bench, and its settling runs took 1,941 to 2,076 s under the load; with two in each, run ci33 (commit cac5b3d) took 39.8 minutes and 16,052 s, every figure the same. The settling run, about 1,290 s of CPU a corner on the transistor detector and pump, is still the longest chain, so the aims of 30 minutes and 10,250 s stay open (signoff/pending, ci_time).
