ldo regulator testbench

* rails
vsup vdd 0 {vdd} ac 0
vaux aux 0 {vdd}

* enable, off from 22 to 30 us
venin enin 0 pwl(0 {vdd} 22u {vdd} 22.2u 0 30u 0 30.2u {vdd})
renin enin enbuf 1k
xenb enbuf 0 0 aux aux en sky130_fd_sc_hd__buf_2

* bandgap output, 10 k
vrefs vrefsrc 0 {vref} ac 0
rrefs vrefsrc vref 10k

* regulator under test
xdut vdd 0 vref en vreg nbias ldo

* oscillator and divider load
* Sized for 7 mA with the resistor at its high corner, so it draws 8 to 9 mA
* elsewhere. lload is also stepped for the loop gain at 2 and 10 mA.
vload vreg vl 0
xload vl 0 0 sky130_fd_pr__res_high_po w=10 l={lload}
.param lload=4.5

* 3 mA load step
vstep stepin 0 pulse(0 {vdd} 16u 200p 200p 2u 100u)
rstep stepin stepbuf 1k
xstepb stepbuf 0 0 aux aux stepg sky130_fd_sc_hd__buf_2
xsw vs stepg 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xstep vreg vs 0 sky130_fd_pr__res_high_po w=10 l=14

* CML tails of div2 and buf, 400 units
vtail aux tails 0
xtails tails nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=400 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second regulator on a 10 us supply ramp
* Its en follows the ramp through a logic buffer, and vref rises with the
* supply until it reaches its final value, as a bandgap would.
vsupr vddr 0 pwl(0 0 10u {vdd})
venr enr_in 0 pwl(0 0 10u {vdd})
renr enr_in enr_buf 1k
xenbr enr_buf 0 0 vddr vddr enr sky130_fd_sc_hd__buf_2
vrefr vrefr_src 0 pwl(0 0 {10u*vref/vdd} {vref})
rrefr vrefr_src vrefr 10k
xramp vddr 0 vrefr enr vregr nbiasr ldo
xloadr vregr 0 0 sky130_fd_pr__res_high_po w=10 l={lload}
xtailr vddr nbiasr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=400 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control

* operating point
op
let vreg_v = v(vreg)
let iload_ma = i(vload)*1000
let iq_ma = -i(vsup)*1000 - iload_ma
let nbias_v = v(nbias)
let tail_ua = i(vtail)/400*1e6
echo "vreg_v = $&vreg_v"
echo "iload_ma = $&iload_ma"
echo "iq_ma = $&iq_ma"
echo "nbias_v = $&nbias_v"
echo "tail_ua = $&tail_ua"
set vnom = "$&vreg_v"

* line regulation and dropout
dc vsup 1.3 2.0 0.002
let lo = 0.99*$vnom
let hi = 1.01*$vnom
let inside = (v(vreg) gt lo) * (v(vreg) lt hi)
let vdd_min_v = vecmin(v(vdd)*inside + 9*(1-inside))
let dropout_mv = (vdd_min_v-lo)*1000
meas dc vreg_171_v find v(vreg) at=1.71
meas dc vreg_189_v find v(vreg) at=1.89
let line_mv_per_v = (vreg_189_v-vreg_171_v)/0.18*1000
echo "vdd_min_v = $&vdd_min_v"
echo "dropout_mv = $&dropout_mv"
echo "line_mv_per_v = $&line_mv_per_v"

* supply rejection
alter vsup ac = 1
ac dec 40 1k 1g
let rejection = -db(v(vreg))
meas ac psrr_10mhz_db find rejection at=10e6
meas ac psrr_1khz_db find rejection at=1e3
let psrr_min_db = vecmin(rejection)
echo "psrr_min_db = $&psrr_min_db"

* output noise, 10 kHz to 10 MHz
noise v(vreg) vsup dec 20 10k 10meg
* Point 40 of 20 a decade from 10 kHz is 1 MHz.
setplot noise1
let vreg_noise_1mhz_nv = onoise_spectrum[40]*1e9
echo "vreg_noise_1mhz_nv = $&vreg_noise_1mhz_nv"
setplot noise2
let vreg_noise_uv = onoise_total*1e6
echo "vreg_noise_uv = $&vreg_noise_uv"

* loop gain at 2, 7 and 10 mA
* The loop closes inside the cell, so the loop gain is recovered from the
* closed-loop vref response as T = bH/(1 - bH), with b the divider ratio at dc.
* A probe in series with the divider tap of a copy of the cell agrees within 2
* degrees.
set pmlist = ( )
foreach case 2 7 10
  if $case = 2
    alterparam lload=20
  end
  if $case = 7
    alterparam lload=4.5
  end
  if $case = 10
    alterparam lload=2.9
  end
  reset
  alter vrefs ac = 1
  op
  let b = v(vref)/v(vreg)
  set bdc = "$&b"
  ac dec 50 10k 1g
  let bh = $bdc*v(vreg)/v(vref)
  let loopgain = bh/(1.000000001-bh)
  let lgmag = mag(loopgain)
  let lgph = 180/pi*cph(loopgain)
  meas ac fcross when lgmag=1 fall=1
  meas ac phcross find lgph when lgmag=1 fall=1
  let pm = 180+phcross
  let pm = pm - 360*(pm gt 180)
  let fc = fcross/1e6
  echo "pm_{$case}ma_deg = $&pm"
  echo "fc_{$case}ma_mhz = $&fc"
  set pmlist = ( $pmlist $&pm )
end
alterparam lload=4.5
reset
let pmall = vector($#pmlist)
let k = 0
foreach pmv $pmlist
  let pmall[k] = $pmv
  let k = k + 1
end
let pm_deg = vecmin(pmall)
echo "pm_deg = $&pm_deg"

* load step
tran 2n 40u 0 5n
meas tran vpre avg v(vreg) from=15u to=16u
meas tran vstep avg v(vreg) from=17.5u to=18u
meas tran vpost avg v(vreg) from=19.5u to=20u
meas tran vmin min v(vreg) from=16u to=18u
meas tran vmax max v(vreg) from=18u to=20u
let undershoot_mv = (vpre-vmin)*1000
let overshoot_mv = (vmax-vpost)*1000
let load_reg_mv = (vpre-vstep)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_reg_mv = $&load_reg_mv"

* start-up from the supply ramp
meas tran vsettle avg v(vregr) from=35u to=40u
let away = abs(v(vregr)-vsettle) gt 0.01*vsettle
let startup_us = vecmax(time*away)*1e6
echo "startup_us = $&startup_us"
meas tran startup_peak_v max v(vregr)

* shutdown and restart from en
meas tran off_v find v(vreg) at=30u
meas tran nbias_off_v find v(nbias) at=30u
let away = abs(v(vreg)-vpre) gt 0.01*vpre
let late = time gt 30.1u
let en_start_us = vecmax(time*away*late)*1e6 - 30
echo "en_start_us = $&en_start_us"
meas tran en_peak_v max v(vreg) from=30u to=40u
.endc
.end
