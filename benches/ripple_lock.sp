ripple bench, lock offset: the divider's lag at which the detector and the pump at code 1 put no net charge into node A, held at the band search's tuning

* Rail
* 0.2 ohm stands for the pads, bond wires and rail metal between the board's decoupled
* 1.8 V and the IP, as in the vco bench.
Vdd supply 0 {vdd}
Rdd supply vdd 0.2

* Bandgap through its output resistance
Vref reference 0 {vref}
Rref reference vref 10k

* Node A's tuning
* The bench script sets it to that of the band search.
.param tune=0.85
.csparam run_tune={tune}
.csparam high={vdd}

* Node A and vctrl wire estimates
Cwvctrl vctrl 0 8f
Cwnode node_a 0 5f

* Reference and divider edges at 96 MHz
* ref rises at half a period and every period after, and the divider's edge follows it by
* the lock offset, which the runs set. The detector is cleared at the operating point and
* armed at a quarter period, before the first reference edge.
.param ref_period={1 / 96e6} lock_offset=1.95n
.param arm={ref_period / 4}
Vrefin refin 0 pulse(0 {vdd} {ref_period / 2} 80p 80p {ref_period / 2 - 80p} {ref_period})
Vdivin divin 0 pulse(0 {vdd} {ref_period / 2 + lock_offset} 80p 80p {ref_period / 2 - 80p} {ref_period})
Varm armin 0 pulse(0 {vdd} {arm} 80p 80p 1 2)

* Pump code 1, the bandwidth rows' code, and hold low
.param pump_code=1
Vicp2 sicp2 0 {vdd * floor(pump_code / 4)}
Vicp1 sicp1 0 {vdd * (floor(pump_code / 2) - 2 * floor(pump_code / 4))}
Vicp0 sicp0 0 {vdd * (pump_code - 2 * floor(pump_code / 2))}

* Logic into the detector and pump through kit buffers
xbref refin 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbdiv divin 0 0 vdd vdd fdiv sky130_fd_sc_hd__buf_2
xbarm armin 0 0 vdd vdd armed sky130_fd_sc_hd__buf_2
xbhold 0 0 0 vdd vdd pump_hold sky130_fd_sc_hd__buf_2
xbicp2 sicp2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_2
xbicp1 sicp1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_2
xbicp0 sicp0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_2

* Detector, pump and filter
Xpfd vdd 0 ref fdiv armed up upb dn dnb pfd
Xpump vdd 0 vref up upb dn dnb icp2 icp1 icp0 pump_hold pump_out window_low window_high pump
Vsense pump_out node_a 0
Xfilt node_a vctrl 0 filt

* Tuning voltage through the sideband deck's hold switch, closed
Vhold hold 0 {tune}
Rhold hold node_a 1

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

echo "lock tune $&run_tune"

* Lock offset
* Two runs put the divider's edge at 1.85 and 2.05 ns. Each reads the pump's net charge
* into node A, held at the tuning voltage, over four whole cycles from the third, and the
* lock is where the line through the two readings crosses zero. Node A is held because the
* charge follows it: left free, it moved 60 to 120 mV in each run and biased the lock. The
* oscillator and the blocks it feeds stay out, so that they neither set the time step nor
* add to each point's cost.
let ref_period = 1 / 96e6
let lock_from = 3 * ref_period
let lock_stop = 7 * ref_period
let lock_cycles = 4
let offset_low = 1.85e-9
let offset_high = 2.05e-9
let width = ref_period / 2 - 80e-12
save vsense#branch
let side = 0
while side lt 2
  let offset = offset_low + side * (offset_high - offset_low)
  let delay = ref_period / 2 + offset
  alter @vdivin[pulse] = [ 0 $&high $&delay 80e-12 80e-12 $&width $&ref_period ]
  tran 50p $&lock_stop 0 50p
  meas tran lock_charge integ i(vsense) from=$&lock_from to=$&lock_stop
  set charge = "$&lock_charge"
  destroy all
  let charge_fc = 1e15 * $charge / lock_cycles
  let offset_ns = 1e9 * offset
  echo "lock offset_ns $&offset_ns charge_fc $&charge_fc"
  if side eq 0
    let charge_low = charge_fc
  else
    let charge_high = charge_fc
  end
  let side = side + 1
end
let slope = (charge_high - charge_low) / (offset_high - offset_low)
if slope le 0
  echo "ripple: the net charge at node A does not rise with the divider's lag, $&charge_low fC and $&charge_high fC"
  quit 1
end
let lock = offset_low - charge_low / slope
if lock lt 1.5e-9 or lock gt 2.5e-9
  echo "ripple: the lock offset $&lock s lies outside 1.5 to 2.5 ns"
  quit 1
end
let lock_ns = 1e9 * lock
echo "lock_offset_ns = $&lock_ns"
rusage tranpoints time
.endc
.end
