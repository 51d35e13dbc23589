skilo reference spur @RUN@
.include @HEADER@
.include @NETLIST@

* clocks, clear, hold and pump code
astimulus [ref fdiv clrb hold icp2 icp1 icp0] stimulus
.model stimulus d_source input_file="@STIMULUS_FILE@"

@DETECTOR@

* Node A and vctrl start at the locked vctrl; C1 follows node A at the operating point.
.ic v(node_a)=@VSTART@ v(vctrl)=@VSTART@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.options klu
* only the written columns are kept
.save v(vctrl) v(node_a) v(@C1NODE@)

.control
set wr_singlescale
set wr_vecnames
run
rusage time
let points = length(time)
echo "points = $&points"
let c1 = v(@C1NODE@)
linearize vctrl node_a c1
wrdata @RUN@.txt vctrl node_a c1
.endc
.end
