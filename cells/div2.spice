* div2: CML master-slave divide-by-two, I and Q at half the oscillator frequency
.subckt div2 vreg vss nbias ckp ckn ip in qp qn

* Clock coupling and bias
* The tank sits near 0.75 V, which would leave the tails in triode at ss_m40.
* The clock gates are therefore AC-coupled and biased at 0.65 x vreg instead.
* At 0.8 x vreg the clock pairs sat in triode under the data pairs' sources while
* the latches were balanced, and a small kick there died away at ff and at 85 C,
* 1.71 V and low res, so the divide-by-two could stay idle from power-up.
xcp ckp gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF: 6x the clock gate load, passes 85 % of the swing
xcn ckn gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matches xcp
xrgp gp cm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm: high-pass near 16 MHz
xrgn gn cm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ matches xrgp
xrtop vreg cm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kohm: with xrbot sets cm at 0.65 x vreg
xrbot cm vss vss sky130_fd_pr__res_high_po w=0.35 l=37 $ 38 kohm: 25 uA through the divider
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 800 fF: holds cm against the clock kickback

* Master latch, transparent while gp is high
xtail1 t1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 75 x 20 uA: 1.5 mA, 0.45 V swing on 300 ohm
xck1p s1 gp t1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt, 20 um: keeps t1 above 0.3 V at the clock crossing
xck1n h1 gn t1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xck1p
xd1p ip qp s1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt, 20 um: 1.5 mA with s1 near 0.6 V
xd1n in qn s1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ matches xd1p
xh1p ip in h1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 0.8x the sampling pair: holds with less load on the outputs
xh1n in ip h1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xh1p
xl1p vreg ip vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ 300 ohm: 0.45 V swing
xl1n vreg in vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ matches xl1p

* Slave latch, transparent while gn is high
xtail2 t2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=75 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xtail1
xck2p s2 gn t2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as xck1p
xck2n h2 gp t2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as xck1p
xd2p qn ip s2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as xd1p
xd2n qp in s2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as xd1p
xh2p qp qn h2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as xh1p
xh2n qn qp h2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as xh1p
xl2p vreg qp vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ same as xl1p
xl2n vreg qn vss sky130_fd_pr__res_high_po w=2.85 l=1.4 $ same as xl1p

* Wire estimates
cwgp gp vss 4f $ wire estimate: clock bus to four gates
cwgn gn vss 4f $ wire estimate: clock bus to four gates
cwip ip vss 5f $ wire estimate: route to buf and c2c
cwin in vss 5f $ wire estimate: route to buf and c2c
cwqp qp vss 5f $ wire estimate: route to buf
cwqn qn vss 5f $ wire estimate: route to buf
.ends div2
