skilo behavioural loop @RUN@
.include @HEADER@
.include @NETLIST@
.include @MMD@

* oscillator and divide-by-two
@OSCILLATOR@

* divider
xmmd ck rstb m3 m2 m1 m0 a1 a0 fdiv mmd_model

* reference, reset, preset and serial port
aref [ref] ref_edges
.model ref_edges d_source input_file="@REF_FILE@"
arst [rst_n] reset_edges
.model reset_edges d_source input_file="@RESET_FILE@"
aserial [sclk sen sdi] serial_edges
.model serial_edges d_source input_file="@SERIAL_FILE@"
apreset preset @PRESET@
.model pin_high d_pullup
.model pin_low d_pulldown

* logic
acosim [ref fdiv rst_n sclk sen sdi preset vlo vhi]
+ [sdo lock en rstb hold clrb m3 m2 m1 m0 a1 a0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 icp2 icp1 icp0] ctrl
.model ctrl d_cosim simulation="@COSIM@" delay=@TLOGIC@
abank [t6 t5 t4 t3 t2 t1 t0 b2 b1 b0] [vt6 vt5 vt4 vt3 vt2 vt1 vt0 vb2 vb1 vb0] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high=1 t_rise=@TPUMP@ t_fall=@TPUMP@

@DETECTOR@

.ic v(node_a)=@VSTART@ v(vctrl)=@VSTART@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
* Only the written columns are kept: every node of the transistor detector and pump kept over a
* settling run held 3 GB.
.save @SAVES@

* KLU, and device bypass where the run asks for it (the settling run)
@OPTIONS@

.control
set wr_singlescale
set wr_vecnames
@PRE_OSDI@
run
rusage time
let points = length(time)
echo "points = $&points"
linearize @COLUMNS@
wrdata @RUN@.txt @COLUMNS@
eprvcd @VCD@ > @RUN@.vcd
.endc
.end
