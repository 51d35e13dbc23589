skilo_ctrl through d_cosim, preset start from a library built with BAND_RESET=45 ICP_RESET=5 FRAC_RESET=524288 CTRL_RESET=6

* Stimulus
* ref at 96 MHz and an LO-rate clock that a fixed XSPICE divider turns into fdiv
vref ref_a 0 pulse(0 1.8 5n 100p 100p 5.108n 10.417n)
vlo_rate lo_a 0 pulse(0 1.8 0.3n 50p 50p 0.290n 0.6793n)
vrst rst_a 0 pwl(0 0 40n 0 40.1n 1.8)
vpreset preset_a 0 dc 1.8
vlow low_a 0 dc 0

abridge [ref_a rst_a preset_a low_a lo_a] [ref rst_n preset low lo] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* Fixed divide by 15 in place of the divider
adivide lo fdiv divide15
.model divide15 d_fdiv(div_factor=15 high_cycles=7 i_count=0)

* Controller
actrl [ref fdiv rst_n low low low preset low low]
+ [sdo lock en rstb hold clrb m3 m2 m1 m0 a1 a0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 icp2 icp1 icp0] controller
.model controller d_cosim simulation="./skilo_ctrl_cosim.so" delay=10p

* Outputs as voltages
aobserve [fdiv en rstb hold clrb m3 m2 m1 m0 a1 a0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 icp2 icp1 icp0]
+ [fdiv_v en_v rstb_v hold_v clrb_v m3_v m2_v m1_v m0_v a1_v a0_v t6_v t5_v t4_v t3_v t2_v t1_v t0_v b2_v b1_v b0_v icp2_v icp1_v icp0_v] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

.tran 5p 1.1u

.control
run
let ratio = 4*(8*v(m3_v) + 4*v(m2_v) + 2*v(m1_v) + v(m0_v)) + 2*v(a1_v) + v(a0_v)
let segments = v(t6_v) + v(t5_v) + v(t4_v) + v(t3_v) + v(t2_v) + v(t1_v) + v(t0_v)
let code = 8*segments + 4*v(b2_v) + 2*v(b1_v) + v(b0_v)
let icp = 4*v(icp2_v) + 2*v(icp1_v) + v(icp0_v)
let ref_level = v(ref_a)
let rst_level = v(rst_a)
let fdiv_level = v(fdiv_v)
let en_level = v(en_v)
let rstb_level = v(rstb_v)
let hold_level = v(hold_v)
let clrb_level = v(clrb_v)
set wr_singlescale
set wr_vecnames
wrdata logic_cosim.txt ref_level rst_level fdiv_level en_level rstb_level hold_level clrb_level ratio code icp
.endc
.end
