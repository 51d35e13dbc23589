* ldo: 1.5 V regulator for the oscillator and divide-by-two, with the CML bias
.subckt ldo vdd vss vref en vreg nbias

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives only switch gates
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* beta multiplier
xbm3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L: low gds for supply rejection
xbm4 nbc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xbm3
xbm1 nbc nbc vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nbias reference device at 20 uA
xbm2 pbias nbc ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x xbm1: sets the current with rbeta
xrbeta ns vss vss sky130_fd_pr__res_high_po w=1 l=12.5 $ sets 20 uA at tt

* start-up
xstp st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L: under 1 uA once running
xstn st nbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xstp once nbc is up
xstk pbias st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks pbias low from the zero state

* shutdown switches
xoffp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirrors off
xoffn nbc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tails off
xoffs st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the kick off
xoffg gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the pass device off
xoffb nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the CML tails
xoffr vreg enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the decap in about 3 us with no load

* nbias output
xnbp nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the 20 uA
xnbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the CML tail unit device
xnbc vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3 pF: holds nbias against tail kickback

* error amplifier first stage
xtaila sa nbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 27 uA a side, 4x area: tail mismatch is the main offset
xtailb sb nbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xtaila
xdeg sa sb vss sky130_fd_pr__res_high_po w=1 l=12 $ 4 k: pair gm down to about 230 uS
xina n1 vref sa vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: tail headroom at 1.2 V input
xinb n2 fb sb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xina
xlda n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: headroom at 1.71 V
xldb n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xlda

* error amplifier second stage
xdrv gate n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load W/L at short L: 300 uA, light on n2 for phase margin
xsink gate nbf vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 300 uA: gate pole well above the crossover

* sink bias filter
* The sink turns bias noise straight into gate noise, so its gate sees nbc
* through a 500 kHz low-pass. The soft start below must stay slower than this.
xrf nbc nbf vss sky130_fd_pr__res_high_po w=0.5 l=300 $ 200 k
xcf vss nbf vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.4 pF at the bias point

* compensation
xrz gate nz vss sky130_fd_pr__res_high_po w=1 l=45 $ 15 k: crossover near 26 MHz at 7 mA
xcc nz n2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7 pF: zero near 1.5 MHz, short settling tail

* soft start
* At enable, fb is pulled above vref and released over about 1.5 us, so the loop
* brings vreg up in regulation instead of winding up and overshooting.
xsse ssv enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ no current while disabled
xssp fb ssg ssv vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: fb above vref with vreg at 0, ss, -40 C
xrss en ssg vss sky130_fd_pr__res_high_po w=0.5 l=700 $ 450 k with xcss: 1.6 us ramp
xcss ssg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF

* pass device
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 m=200 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L=0.25: low gds at 0.2 V headroom, ss, -40 C

* feedback divider
xr1 vreg fb vss sky130_fd_pr__res_high_po w=1 l=30 $ one of five equal units
xr2 fb d1 vss sky130_fd_pr__res_high_po w=1 l=30
xr3 d1 d2 vss sky130_fd_pr__res_high_po w=1 l=30
xr4 d2 d3 vss sky130_fd_pr__res_high_po w=1 l=30
xr5 d3 vss vss sky130_fd_pr__res_high_po w=1 l=30

* output decap
xdmos vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=900 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 700 pF in inversion: sets the 10 MHz rejection
xdmim vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=100 $ 180 pF stacked over the MOS decap

* wire estimates
cwgate gate vss 100f $ wire estimate: gate bus along the 200 pass fingers
cwvreg vreg vss 200f $ wire estimate: output bus
cwnbias nbias vss 50f $ wire estimate: bias line to the cell edge
.ends ldo
