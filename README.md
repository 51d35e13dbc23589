# skilo

skilo is a fractional-N local oscillator for the L-band (1452 to 1492 MHz) front end of a DAB receiver, built on SKY130 at 1.8 V. An NP-core LC oscillator without a tail source runs at 2904 to 2984 MHz from a 1.5 V on-chip regulator. A CML divide-by-two gives I and Q, and CML buffers drive the mixer. The divide-by-two also feeds a TSPC multi-modulus divider, which closes the loop to a 96 MHz reference through a tri-state detector, a cascode charge pump and a third-order passive filter. A third-order MASH modulator with 20-bit accumulators sets the ratio every reference cycle, so the step at the oscillator is 183 Hz.

The oscillator gain is kept flat across the bank with Kvco compensation. The bank's three MSBs are thermometer-decoded into seven segments, and each segment also switches an extra nfet_01v8 varactor, so the gain at the locked frequency moves little as capacitance is added.

```
 vref --> ldo -- vreg 1.5 V ---------------+--------------+
                                           |              |
 ref --> pfd --> pump --> filt -- vctrl --> vco+bank+coil --> div2 --> buf --> lo_i, lo_q (200 fF each)
          ^                                 ^              |
          | fdiv                            | t[6:0] b[2:0]| I
          +-------- mmd <-- c2c <-----------+--------------+
                     ^ m, a                 |
 sclk sen sdi --> skilo_ctrl (registers, MASH, decoder, preset) --> sdo
```

## Results

Every figure below is from the schematic (nothing is drawn yet) and was printed by the first whole `signoff run signoff/skilo.toml` of this tree in a fresh clone (before the pump fault and the plots were added), at the corner named. The model figures come from the behavioural loop fitted to transistor runs at that corner. Random jitter and phase noise are not estimated yet.

| Row | Limit | tt | ss_m40 | ff | From |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | at most 2904 | 2726.0 | 2604.5 | 2853.7 | vco bench, transistors |
| range_high, highest frequency (MHz) | at least 2984 | 3250.1 | 3149.9 | 3362.6 | vco bench, transistors |
| code_overlap (%) | at least 25 | 55.5 | 54.7 | 51.5 | vco bench, transistors |
| kvco_flatness, stretch (%) | at most 10 | 3.3 | 7.0 | 2.7 | vco bench, transistors |
| bandwidth_low (MHz) | at least 1.0 | 1.20 | 1.09 | 1.26 | model bench, model |
| bandwidth_high (MHz) | at most 2.0 | 1.33 | 1.25 | 1.45 | model bench, model |
| peaking, stretch (dB) | at most 1.5 | 0.97 | 0.99 | 1.08 | model bench, model |
| model_settled | 1 | 1 | 1 | 1 | model bench, model |
| pump_mismatch, mean +- 3 sigma of 30 samples (%) | within +-5 | -1.0 to 1.7 | -1.4 to 1.6 | 0.5 to 1.7 | pump bench, transistors |
| divider_ratios, wrong periods over 12 to 19 | 0 | 0 | 0 | 0 | mmd bench, transistors |
| lock_tt, ten cycles from lock on transistors | 1 | 1 | | | loop bench, transistors |
| lock_corners | 1 | 1 | 1 | 0 | loop bench, transistors |
| power (mW) | at most 50 | 25.5 | | | loop bench, transistors |
| model_agreement (%) | at most 20 | 65.0 | 69.7 | 135.2 | loop bench, model against transistors |
| jitter, ref_spur, lock_time, supply_spur, frac_spur | | not built | | | see signoff/pending |

In the ten cycles after the 100 ps reference step every divider period at tt, ss_m40 and ff held the ratio that the modulator asked. At tt and ss_m40 the step run's vctrl ended 6.3 mV and 12.6 mV below the base run on average over those ten cycles, the right sign for a late reference. At ff it ended 19 mV above. In every corner vctrl falls from its preset value to about 0.2 V within the first four reference cycles and then climbs back, so the step lands in a large-signal transient; we take that to be the main reason for the wrong sign at ff and for the 65 to 135 % disagreement with the model, though no run has shown it yet. The cause of the fall is not found. A scratch run that started the pair with the divider edge at the lag the 70 uA bleed needs (about 1.8 ns) still fell, to 0.13 V, so the start phase is not the cause.

The bandwidth rows take each in-range code at the vctrl where it locks the channels that the band search gives it (every 1 MHz channel from 1452 to 1492 MHz on its nearest code). Taken at the window ends instead, where the varactor gain halves and no channel is locked, the least bandwidth reads 0.56 to 0.68 MHz; the model bench prints those figures as window_bw_min_mhz and window_bw_max_mhz.

Other figures of the same run, not rows of the specification: the oscillator gain at code 32 near vctrl 0.85 V is 39 to 42 MHz/V, the mean code step 7.7 to 8.3 MHz, and the preset codes chosen by the fit for the 1472 MHz channel are 33 (tt), 20 (ss_m40) and 50 (ff). The closed loop has a phase margin of 55 to 58 degrees in the model.

## Plots

The plots in doc/plots were drawn by `python3 scripts/plots.py build/signoff/skilo/spec doc/plots` from the same first whole run, all schematic.

| Plot | What it shows |
|---|---|
| doc/plots/tuning.png | each code's range over vctrl 0.5 to 1.2 V at the three corners, vco bench (transistors) |
| doc/plots/settling.png | vctrl of the model's settling run from preset with a 1 ns phase error (model) |
| doc/plots/step_tt.png | the step run less the base run at tt, transistors against the model |

## Use

On a fresh machine, beside the sign-off tool:

```
make loop CORNER=tt     # netlist the xschem top and run the closed loop on transistors
make test               # the project's own tests of its measurements and logic
```

`make bench BLOCK=vco CORNER=ss_m40` runs one block's bench (vco, bank, pump, pfd, mmd, ldo or buf), and `make model CORNER=ff` fits the behavioural loop to that corner and runs it. `make budget`, `make bank-gds`, `make logic` and `make datasheet` are not built yet.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with XSPICE and d_cosim, xschem, OpenVAF, Verilator, Icarus Verilog, Yosys, Tcl 8.6 with tcltest, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Python and Debian packages it needs.

## Sign-off

`signoff run signoff/skilo.toml` judges every row of the specification at the corners tt, ss_m40 and ff. Only its last line SIGNOFF PASS means signed off. What is not met yet is listed, with its reason and best figure, in `signoff/pending`, which CI prints, and while that list has a row the verdict is at best SIGNOFF OPEN.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| xschem/ | the top schematic skilo.sch and the block symbols (generated by scripts/schematic.tcl) |
| benches/ | ngspice decks, one a block |
| rtl/ | skilo_ctrl in SystemVerilog and its co-simulation wrapper |
| model/ | the behavioural loop: Verilog-A oscillator and XSPICE parts |
| scripts/ | the loop and model bench, post-processing, and the measurement library in scripts/lib |
| tests/ | tcltest files, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design failures |
