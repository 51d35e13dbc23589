skilo pump charge law @RUN@
.include @HEADER@
.include @NETLIST@

* clocks, clear, hold and pump code
astimulus [ref fdiv clrb hold icp2 icp1 icp0] stimulus
.model stimulus d_source input_file="@STIMULUS_FILE@"

@DETECTOR@

* the pump's current into the filter
vsense pump_out node_a 0

* Node A is clamped to its level before a locked pulse late in every cycle, after the pulse has
* ended, so the pump's output capacitance holds the same charge at the start of each cycle and the
* charge through vsense is the pump's own.
vclamp clamp_level 0 @VCLAMP@
sclamp node_a clamp_level clamp_gate 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e12
vclampgate clamp_gate 0 pulse(0 1 @CLAMP_DELAY@ 50p 50p @CLAMP_WIDTH@ @PERIOD@)

* Node A and vctrl start at the locked vctrl; C1 follows node A at the operating point.
.ic v(node_a)=@VSTART@ v(vctrl)=@VSTART@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.options klu reltol=@RELTOL@
.save i(vsense) v(node_a) v(@C1NODE@)

.control
set wr_singlescale
set wr_vecnames
run
rusage time
let points = length(time)
echo "points = $&points"
* The charge is integrated on the run's own time points, which hold every pulse edge.
let charge = integ(i(vsense))
let c1 = v(@C1NODE@)
wrdata @RUN@.txt charge node_a c1
.endc
.end
