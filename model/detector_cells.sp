* transistor detector, pump and filter from the netlist, behind the logic's bridges
vsupply vdd 0 {vdd}
vbandgap bandgap 0 {vref}
xrbandgap bandgap vref 0 sky130_fd_pr__res_high_po w=1 l=2.15

* logic to the blocks through kit buffers, as in the top level
adrive [ref fdiv clrb hold icp2 icp1 icp0] [ref_d fdiv_d clrb_d hold_d icp2_d icp1_d icp0_d] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high=@VDD@ t_rise=80e-12 t_fall=80e-12
xbref ref_d 0 0 vdd vdd ref_b sky130_fd_sc_hd__buf_2
xbfdiv fdiv_d 0 0 vdd vdd fdiv_b sky130_fd_sc_hd__buf_2
xbclrb clrb_d 0 0 vdd vdd clrb_b sky130_fd_sc_hd__buf_2
xbhold hold_d 0 0 vdd vdd hold_b sky130_fd_sc_hd__buf_2
xbicp2 icp2_d 0 0 vdd vdd icp2_b sky130_fd_sc_hd__buf_2
xbicp1 icp1_d 0 0 vdd vdd icp1_b sky130_fd_sc_hd__buf_2
xbicp0 icp0_d 0 0 vdd vdd icp0_b sky130_fd_sc_hd__buf_2

* detector and pump
xpfd vdd 0 ref_b fdiv_b clrb_b up upb dn dnb pfd
xpump vdd 0 vref up upb dn dnb icp2_b icp1_b icp0_b hold_b node_a vlo_a vhi_a pump
asense [vlo_a vhi_a] [vlo vhi] sense_bridge
.model sense_bridge adc_bridge in_low=@VHALF@ in_high=@VHALF@ rise_delay=@TBRIDGE@ fall_delay=@TBRIDGE@

* filter, and the varactors' load on vctrl that its C3 leaves out
xfilt node_a vctrl 0 filt
xvaractors vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
