skilo behavioural loop @RUN@
.include @HEADER@
.include @NETLIST@
.include @MMD@

* oscillator and divide-by-two
nlo vctrl lo delta vt6 vt5 vt4 vt3 vt2 vt1 vt0 vb2 vb1 vb0 lo_fit
.model lo_fit lo @LO_PARAMETERS@
alo [lo] [ck] lo_bridge
.model lo_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=@TBRIDGE@ fall_delay=@TBRIDGE@

* divider
xmmd ck rstb m3 m2 m1 m0 a1 a0 fdiv mmd_model

* reference and static inputs
aref [ref] ref_edges
.model ref_edges d_source input_file="@REF_FILE@"
arst [rst_n] reset_edges
.model reset_edges d_source input_file="@RESET_FILE@"
apreset preset pin_high
asclk sclk pin_low
asen sen pin_low
asdi sdi pin_low
.model pin_high d_pullup
.model pin_low d_pulldown

* logic
acosim [ref fdiv rst_n sclk sen sdi preset vlo vhi]
+ [sdo lock en rstb hold clrb m3 m2 m1 m0 a1 a0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 icp2 icp1 icp0] ctrl
.model ctrl d_cosim simulation="@COSIM@" delay=@TLOGIC@
abank [t6 t5 t4 t3 t2 t1 t0 b2 b1 b0] [vt6 vt5 vt4 vt3 vt2 vt1 vt0 vb2 vb1 vb0] logic_bridge
aicp [icp2 icp1 icp0 hold] [vicp2 vicp1 vicp0 vhold] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high=1 t_rise=@TPUMP@ t_fall=@TPUMP@

* detector
aup one ref zero clear up upn detector_flop
adn one fdiv zero clear dn dnn detector_flop
aboth [up dn] both detector_and
aclearb clrb clear_request clear_inverter
aclear [both clear_request] clear detector_or
aone one pin_high
azero zero pin_low
.model detector_flop d_dff clk_delay=@TDETECTOR@ reset_delay=@TDETECTOR@ rise_delay=1e-12 fall_delay=1e-12
.model detector_and d_and rise_delay=@TRESET@ fall_delay=@TRESET@
.model detector_or d_or rise_delay=1e-12 fall_delay=1e-12
.model clear_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12

* pump
* Currents are the fitted ones at icp code 1, scaled by (1 + code) / 2, and
* each collapses over its fitted headroom near its rail.
apump [up dn] [vup vdn] logic_bridge
bup 0 node_a i='v(vup) * @IUP@ * (1 + @SUP@ * (v(node_a) - 0.85)) * (1 - exp(-max(@VDD@ - v(node_a), 0) / @HUP@)) * (1 + 4 * v(vicp2) + 2 * v(vicp1) + v(vicp0)) / 2'
bdn node_a 0 i='v(vdn) * @IDN@ * (1 + @SDN@ * (v(node_a) - 0.85)) * (1 - exp(-max(v(node_a), 0) / @HDN@)) * (1 + 4 * v(vicp2) + 2 * v(vicp1) + v(vicp0)) / 2'
bbleed node_a 0 i='@IBLEED@ * (1 + @SBLEED@ * (v(node_a) - 0.85)) * (1 - exp(-max(v(node_a), 0) / @HBLEED@))'
bhold 0 node_a i='v(vhold) * @GHOLD@ * (@VHOLD@ - v(node_a))'

* window comparators
alow [node_a] [above_low] low_comparator
ahigh [node_a] [vhi] high_comparator
alowinv above_low vlo comparator_inverter
.model low_comparator adc_bridge in_low=0.45 in_high=0.45 rise_delay=@TBRIDGE@ fall_delay=@TBRIDGE@
.model high_comparator adc_bridge in_low=1.25 in_high=1.25 rise_delay=@TBRIDGE@ fall_delay=@TBRIDGE@
.model comparator_inverter d_inverter rise_delay=@TBRIDGE@ fall_delay=@TBRIDGE@

* filter, and the varactors' load on vctrl that its C3 leaves out
xfilt node_a vctrl 0 filt
xvaractors vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ic v(node_a)=@VSTART@ v(vctrl)=@VSTART@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@

.control
set wr_singlescale
set wr_vecnames
pre_osdi @OSDI@
run
rusage time
let points = length(time)
echo "points = $&points"
linearize vctrl node_a delta
wrdata analog.txt vctrl node_a delta
eprvcd ref fdiv ck up dn rstb > edges.vcd
.endc
.end
