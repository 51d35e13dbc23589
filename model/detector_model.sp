* behavioural detector, pump and the kit's filter
aicp [icp2 icp1 icp0 hold] [vicp2 vicp1 vicp0 vhold] logic_bridge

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
* each collapses over its fitted headroom near its rail. The bleed is off while
* hold is high, as in the cell.
apump [up dn] [vup vdn] logic_bridge
bup 0 node_a i='v(vup) * @IUP@ * (1 + @SUP@ * (v(node_a) - 0.85)) * (1 - exp(-max(@VDD@ - v(node_a), 0) / @HUP@)) * (1 + 4 * v(vicp2) + 2 * v(vicp1) + v(vicp0)) / 2'
bdn node_a 0 i='v(vdn) * @IDN@ * (1 + @SDN@ * (v(node_a) - 0.85)) * (1 - exp(-max(v(node_a), 0) / @HDN@)) * (1 + 4 * v(vicp2) + 2 * v(vicp1) + v(vicp0)) / 2'
bbleed node_a 0 i='(1 - v(vhold)) * @IBLEED@ * (1 + @SBLEED@ * (v(node_a) - 0.85)) * (1 - exp(-max(v(node_a), 0) / @HBLEED@))'
bhold 0 node_a i='v(vhold) * @GHOLD@ * (@VHOLD@ - v(node_a))'
* the pump's output capacitance, as characterised, at the run's starting vctrl
cpump node_a 0 @CPUMP@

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
