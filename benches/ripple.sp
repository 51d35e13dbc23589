ripple bench, band search: the code and tuning that lock the middle channel on a quiet rail, with the pushing and the oscillator's gain there

* Rail
* 0.2 ohm stands for the pads, bond wires and rail metal between the board's decoupled
* 1.8 V and the IP, as in the vco bench.
Vdd supply 0 {vdd}
Rdd supply vdd 0.2

* Bandgap through its output resistance
Vref reference 0 {vref}
* Vpush raises the bandgap by 10 mV for the pushing run; 0 V otherwise.
Vpush nudged reference 0
Rref nudged vref 10k

* Enable and bank code from 1.8 V logic
* The segments turn on from t0 up, as the controller's decoder drives them.
.param code=32 tune=0.85
.csparam high={vdd}
xben vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Vt6 st6 0 {vdd * (floor(code / 8) > 6)}
Vt5 st5 0 {vdd * (floor(code / 8) > 5)}
Vt4 st4 0 {vdd * (floor(code / 8) > 4)}
Vt3 st3 0 {vdd * (floor(code / 8) > 3)}
Vt2 st2 0 {vdd * (floor(code / 8) > 2)}
Vt1 st1 0 {vdd * (floor(code / 8) > 1)}
Vt0 st0 0 {vdd * (floor(code / 8) > 0)}
Vb2 sb2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vb1 sb1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vb0 sb0 0 {vdd * (code - 2 * floor(code / 2))}
xbt6 st6 0 0 vdd vdd t6 sky130_fd_sc_hd__buf_2
xbt5 st5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 st4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 st3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 st2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 st1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 st0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbb2 sb2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbb1 sb1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbb0 sb0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2

* Regulator and tank
Xldo vdd 0 vref en vreg nbias ldo
Xvco vreg 0 vctrl tp tn vco
Xbank tp tn vctrl vreg 0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 bank
Xcoil tp tn ct coil

* Divide-by-two, buffers and converter
Xdiv vreg 0 nbias tp tn ip in qp qn div2
Xbuf vdd 0 nbias ip in qp qn lo_ip lo_in lo_qp lo_qn buf
Xc2c vdd 0 ip in ck c2c

* Divider clock input, 30 fF
XLck ck 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* Mixer, 200 fF a port
XLip lo_ip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLin lo_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLqp lo_qp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLqn lo_qn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Top-level wire estimates
Cwtp tp 0 6f
Cwtn tn 0 6f
Cwip ip 0 12f
Cwin in 0 12f
Cwqp qp 0 8f
Cwqn qn 0 8f
Cwck ck 0 4f
Cwvctrl vctrl 0 8f
Cwnode node_a 0 5f

* Tuning voltage through 93 kohm
Vhold hold 0 {tune}
XRhold hold node_a 0 sky130_fd_pr__res_high_po w=0.35 l=100
Xfilt node_a vctrl 0 filt

* Start-up
.ic v(tp)=0.85 v(tn)=0.65 v(ip)=1.5 v(in)=1.05
Ikick tp tn pulse(0 1m 10p 20p 20p 60p)

.control
option klu
set wr_singlescale
set wr_vecnames

* Fresh circuit
* The circuit is loaded again before the first run, and the solver chosen again: the runs
* then take 10 to 20 % less CPU than on the circuit as first read (20.2 s against 23.0 s
* for the band search's first two counts at tt).
reset
option klu

* Band search
* Each count is a run of its own from the operating point, read over 14 periods of
* the tank from 15 ns, once the amplitude has settled. One run carried on from code
* to code is no cheaper and reads wrong: at ss_m40 a code just after a bit switched
* off read 4.7 MHz low and took some 200 ns to recover. The frequency is quantised
* as the divider-edge counter counts 1024 cycles of 96 MHz at nint 15, and the
* controller's keep rule for frac 349525 is applied to the count. Node A sits at
* 0.85 V.
save tp tn vctrl vreg
let nint = 15
let frac = 349525
let target = nint * 1048576 + frac
let centre = 2 * 96e6 * target / 1048576
let code = 32
let bit = 32
let step = 0
let counted = vector(64) * 0 - 1
while step le 6

  * Bank code from the controller's decoder
  let segments = floor(code / 8)
  let level = high * (segments gt 0)
  alter vt0 dc = $&level
  let level = high * (segments gt 1)
  alter vt1 dc = $&level
  let level = high * (segments gt 2)
  alter vt2 dc = $&level
  let level = high * (segments gt 3)
  alter vt3 dc = $&level
  let level = high * (segments gt 4)
  alter vt4 dc = $&level
  let level = high * (segments gt 5)
  alter vt5 dc = $&level
  let level = high * (segments gt 6)
  alter vt6 dc = $&level
  let level = high * (floor(code / 4) - 2 * floor(code / 8))
  alter vb2 dc = $&level
  let level = high * (floor(code / 2) - 2 * floor(code / 4))
  alter vb1 dc = $&level
  let level = high * (code - 2 * floor(code / 2))
  alter vb0 dc = $&level

  * Count, once a code
  * The last step's code has been counted before, unless the search cleared every
  * bit, and the same run would give the same count.
  if counted[code] lt 0
    tran 6p 22n 0 6p
    meas tran edge_first when v(tp)=v(tn) rise=1 from=15n
    meas tran edge_last when v(tp)=v(tn) rise=15 from=15n
    let period = (edge_last - edge_first) / 14
    set period = "$&period"
    destroy all
    let counted[code] = 1 / $period
  end
  let fosc = counted[code]
  let count = floor(1024 * fosc / (2 * nint * 96e6))
  let keep = count * nint * 1024 ge target - 1536 * nint
  let fmhz = fosc / 1e6
  echo "search step $&step code $&code f_mhz $&fmhz count $&count keep $&keep"

  * Next code
  if step lt 6
    if keep eq 0
      let code = code - bit
    end
    let bit = bit / 2
    if step lt 5
      let code = code + bit
    end
  end
  let step = step + 1
end

* Pull-in test on the final count
let scaled = count * nint * 1024
if scaled gt target + 5120 * nint or scaled lt target - 5120 * nint
  echo "ripple: the band search fails at code $&code with count $&count"
  quit 1
end

* Node A for the channel's centre
* The first step assumes 40 MHz/V and moves at least 50 mV, so that the secant
* that follows has a slope well clear of the reading's error. The second point
* is the setting the sideband runs take.
let shift = (centre - fosc) / 40e6
if shift gt 0.25
  let shift = 0.25
end
if shift lt -0.25
  let shift = -0.25
end
if shift ge 0 and shift lt 0.05
  let shift = 0.05
end
if shift lt 0 and shift gt -0.05
  let shift = -0.05
end
let previous = 0.85
let fprevious = fosc
let tune = previous + shift
let pass = 0
while pass lt 2
  alter vhold dc = $&tune
  tran 6p 22n 0 6p
  meas tran edge_first when v(tp)=v(tn) rise=1 from=15n
  meas tran edge_last when v(tp)=v(tn) rise=15 from=15n
  meas tran vctrl_mean avg v(vctrl) from=15n to=22n
  meas tran vreg_mean avg v(vreg) from=15n to=22n
  let period = (edge_last - edge_first) / 14
  let detune = 1 / period - centre
  set period = "$&period"
  set detune = "$&detune"
  set vctrl = "$&vctrl_mean"
  set vreg = "$&vreg_mean"
  destroy all
  let fosc = 1 / $period
  let fmhz = fosc / 1e6
  echo "search tune $&tune f_mhz $&fmhz vctrl $vctrl vreg $vreg"
  if pass eq 0
    if abs(fosc - fprevious) lt 1e6
      echo "ripple: no gain at code $&code, $&fosc Hz at node A $&tune V against $&fprevious Hz at $&previous V"
      quit 1
    end
    let next = tune + (centre - fosc) * (tune - previous) / (fosc - fprevious)
    let previous = tune
    let fprevious = fosc
    let tune = next
    if tune lt 0.3 or tune gt 1.4
      echo "ripple: code $&code needs node A at $&tune V for the channel"
      quit 1
    end
  end
  let pass = pass + 1
end
echo "ripple_code = $&code"
echo "ripple_vctrl_v = $&tune"
echo "f_osc_mhz = $&fmhz"

* Pushing
* The bandgap rises by 10 mV at the same code and node A, so that only vreg
* moves the oscillator; the post script takes the pushing at vreg from this
* run and the last tuning run. It is the pushing at low frequencies, where
* the varactor gates' bias low-pass passes vreg whole.
alter vpush dc = 0.01
tran 6p 22n 0 6p
meas tran edge_first when v(tp)=v(tn) rise=1 from=15n
meas tran edge_last when v(tp)=v(tn) rise=15 from=15n
meas tran vreg_mean avg v(vreg) from=15n to=22n
let period = (edge_last - edge_first) / 14
set period = "$&period"
set vreg = "$&vreg_mean"
destroy all
let fpushed = 1e-6 / $period
echo "pushing f_mhz $&fpushed vreg $vreg"
alter vpush dc = 0

* Oscillator gain
* Node A rises by 10 mV at the same code, so that the post script takes the gain at the
* lock's tuning from this run and the last tuning run, over the change in vctrl's mean.
* Like the pushing, it is a static gain. The shift is taken from each run's distance to
* the channel's centre, because echo keeps six digits, 10 kHz of the oscillator.
let raised = tune + 0.01
alter vhold dc = $&raised
tran 6p 22n 0 6p
meas tran edge_first when v(tp)=v(tn) rise=1 from=15n
meas tran edge_last when v(tp)=v(tn) rise=15 from=15n
meas tran vctrl_mean avg v(vctrl) from=15n to=22n
let period = (edge_last - edge_first) / 14
let detune_raised = 1 / period - centre
set period = "$&period"
set detune_raised = "$&detune_raised"
set vctrl = "$&vctrl_mean"
destroy all
let fraised = 1e-6 / $period
let shift_khz = ($detune_raised - $detune) / 1e3
echo "gain f_mhz $&fraised vctrl $vctrl shift_khz $&shift_khz"
rusage tranpoints time
.endc
.end
