* buf: div2 from the tank into buf and c2c with their loads, and the divide-by-two's top frequency
.param fin=2.94e9

* Supplies, one source a block so that each current can be read
vgnd vss 0 0
vsup vdd vss {vdd}
vbuf vddb vss {vdd}
vc2c vddc vss {vdd}
vmmd vddm vss {vdd}
vtwin vddt vss {vdd}

* Regulator with a 10 k bandgap output and a logic enable
vrefs vrefsrc vss {vref}
rrefs vrefsrc vref 10k
xenb vdd vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xldo vdd vss vref en vreg nbias ldo

* Unloaded twin regulator, whose draw is subtracted to leave div2's current
xtwin vddt vss vref en vregt nbiast ldo

* Tank-like source, 1 V peak differential at 0.75 V through 50 ohm a side
vckp srcp vss sin(0.75 0.5 {fin} 0 0 0)
vckn srcn vss sin(0.75 0.5 {fin} 0 0 180)
rckp srcp ckp 50
rckn srcn ckn 50

* Blocks
xdiv vreg vss nbias ckp ckn ip in qp qn div2
xbuf vddb vss nbias ip in qp qn lo_ip lo_in lo_qp lo_qn buf
xc2c vddc vss ip in ck c2c

* Mixer load, 200 fF on each output
xmip lo_ip vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmin lo_in vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmqp lo_qp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmqn lo_qn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Divider at N = 16, released from reset once the converter has settled
vrst rstsrc vss pwl(0 0 5n 0 5.1n {vdd})
rrst rstsrc rstin 1k
xbrst rstin vss vss vddm vddm rstb sky130_fd_sc_hd__buf_2
xbm3 vss vss vss vddm vddm m3 sky130_fd_sc_hd__buf_2
xbm2 vddm vss vss vddm vddm m2 sky130_fd_sc_hd__buf_2
xbm1 vss vss vss vddm vddm m1 sky130_fd_sc_hd__buf_2
xbm0 vss vss vss vddm vddm m0 sky130_fd_sc_hd__buf_2
xba1 vss vss vss vddm vddm a1 sky130_fd_sc_hd__buf_2
xba0 vss vss vss vddm vddm a0 sky130_fd_sc_hd__buf_2
xmmd vddm vss ck rstb m3 m2 m1 m0 a1 a0 fdiv mmd

* Start the latches off balance
.ic v(ip)=1.5 v(in)=1.05

.control
let fin = 2.94e9
let tstep = 1/(50*fin)
let tstop = 80/fin
let t1 = 40/fin
let t2 = 80/fin

* Operation at 2.94 GHz
tran $&tstep $&tstop
let vi = v(ip)-v(in)
let li = v(lo_ip)-v(lo_in)
let lq = v(lo_qp)-v(lo_qn)
meas tran div_first when vi=0 rise=1 from=$&t1
meas tran div_last when vi=0 rise=11 from=$&t1
let div2_ratio = 10/((div_last-div_first)*fin)
echo "div2_ratio = $&div2_ratio"

* Quadrature at the mixer, Q lags I by a quarter period
meas tran i_rise when li=0 rise=1 from=$&t1
meas tran q_rise when lq=0 rise=1 from=$&i_rise
meas tran i_next when li=0 rise=1 from=$&q_rise
let iq_phase_error_deg = 360*(q_rise-i_rise)/(i_next-i_rise)-90
echo "iq_phase_error_deg = $&iq_phase_error_deg"

* Smallest swing at the four mixer inputs
meas tran pp_ip pp v(lo_ip) from=$&t1 to=$&t2
meas tran pp_in pp v(lo_in) from=$&t1 to=$&t2
meas tran pp_qp pp v(lo_qp) from=$&t1 to=$&t2
meas tran pp_qn pp v(lo_qn) from=$&t1 to=$&t2
let lo_swing_mv = 1000*pp_ip
if pp_in < pp_ip
  let lo_swing_mv = 1000*pp_in
end
if pp_qp*1000 < lo_swing_mv
  let lo_swing_mv = 1000*pp_qp
end
if pp_qn*1000 < lo_swing_mv
  let lo_swing_mv = 1000*pp_qn
end
echo "lo_swing_mv = $&lo_swing_mv"

* Divider clock duty
let vhalf = v(vdd)[0]/2
meas tran ck_rise when v(ck)=$&vhalf rise=1 from=$&t1
meas tran ck_fall when v(ck)=$&vhalf fall=1 from=$&ck_rise
meas tran ck_next when v(ck)=$&vhalf rise=1 from=$&ck_fall
let ck_duty_pct = 100*(ck_fall-ck_rise)/(ck_next-ck_rise)
echo "ck_duty_pct = $&ck_duty_pct"

* Supply currents
meas tran i_ldo avg i(vsup) from=$&t1 to=$&t2
meas tran i_twin avg i(vtwin) from=$&t1 to=$&t2
meas tran i_buf avg i(vbuf) from=$&t1 to=$&t2
meas tran i_c2c avg i(vc2c) from=$&t1 to=$&t2
let div2_ma = 1000*(i_twin-i_ldo)
let buf_ma = -1000*i_buf
let c2c_ma = -1000*i_c2c
echo "div2_ma = $&div2_ma"
echo "buf_ma = $&buf_ma"
echo "c2c_ma = $&c2c_ma"

* Top input frequency
* The sweep tries 2.7 and 3.23 GHz, then steps up by 25 % to the first miss, at most 16 GHz,
* and halves the last interval twice. c2c and the divider are unpowered here to keep it short,
* and their load on ip is only a few fF. A point divides when the I output carries a tone at
* exactly half the input of at least 0.2 V and 80 % of its peak.
setplot const
let div2_fmax_mhz = 0
let f = 2.7e9
let f_miss = 0
let halvings = 0
let sweeping = 1
while sweeping > 0
  let tstep = 1/(50*f)
  let tstop = 40/f
  let t1 = 10/f
  alterparam fin = $&f
  reset
  alter vc2c = 0
  alter vmmd = 0
  tran $&tstep $&tstop
  let vi = v(ip)-v(in)
  let vc = vi*cos(pi*f*time)
  let vs = vi*sin(pi*f*time)
  meas tran lock_cos integ vc from=$&t1 to=$&tstop
  meas tran lock_sin integ vs from=$&t1 to=$&tstop
  meas tran lock_pp pp vi from=$&t1 to=$&tstop
  let tone = 2*sqrt(lock_cos^2+lock_sin^2)/(tstop-t1)
  let passed = (tone gt 0.4*lock_pp) and (tone gt 0.2)
  set passed = $&passed
  setplot const
  if $passed > 0
    let div2_fmax_mhz = f/1e6
  else
    let f_miss = f
  end
  if f_miss = 0
    if f < 3e9
      let f = 3.23e9
    else
      let f = 1.25*f
    end
    if f > 16e9
      let sweeping = 0
    end
  else
    if (div2_fmax_mhz < 3230) or (halvings > 1)
      let sweeping = 0
    end
    let f = (div2_fmax_mhz*1e6+f_miss)/2
    let halvings = halvings+1
  end
end
echo "div2_fmax_mhz = $&div2_fmax_mhz"
.endc
.end
