* skilo phase-frequency detector, tri-state, edge-set latches with a delayed reset and a clear
.subckt pfd vdd vss ref fdiv clrb up upb dn dnb

* Up edge pulse
xmupd1n upd1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ five stages: a set pulse of about 120 ps
xmupd1p upd1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmupd2n upd2 upd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmupd2p upd2 upd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmupd3n upd3 upd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmupd3p upd3 upd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmupd4n upd4 upd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmupd4p upd4 upd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmupd5n upd5 upd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmupd5p upd5 upd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmupsetna upsetb ref mupsets vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series: twice the chain's nfet
xmupsetnb mupsets upd5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as its partner in the stack
xmupsetpa upsetb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ one pfet alone ends the set pulse
xmupsetpb upsetb upd5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as xmupsetpa

* Up latch
xmupqna qup upsetb mupqs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series: qup falls fast at reset
xmupqnb mupqs upqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as its partner in the stack
xmupqpa qup upsetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ sets qup within the 120 ps pulse
xmupqpb qup upqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ keeps qup high once set
xmupqbna upqb rstb mupqbs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series: latches before the set pulse ends
xmupqbnb mupqbs qup vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as its partner in the stack
xmupqbpa upqb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ reset or clear lifts upqb
xmupqbpb upqb qup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ keeps upqb high while qup is low

* Up drivers, true and complement aligned
xmupan upx1 qup vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ small: light load on the latch
xmupap upx1 qup vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ twice the nfet: even edges
xmupbn upx2 upx1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fan-out of about 2.5, feeds both branches
xmupbp upx2 upx1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the nfet: even edges
xmuptgn upx3 vdd upx2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ pass gate stands in for one inverter delay
xmuptgp upx3 vss upx2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ twice the nfet: even edges through the pass gate
xmupcn upx4 upx3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as the complement branch's second stage
xmupcp upx4 upx3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ twice the nfet: even edges
xmupfn up upx4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ drives the hold gating at the pump input
xmupfp up upx4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ twice the nfet: even edges
xmupdn upy3 upx2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same load on upx2 as the pass gate branch
xmupdp upy3 upx2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the nfet: even edges
xmupen upy4 upy3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as the true branch's second stage
xmupep upy4 upy3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ twice the nfet: even edges
xmupgn upb upy4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ drives the hold gating at the pump input
xmupgp upb upy4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ twice the nfet: even edges

* Down edge pulse
xmdnd1n dnd1 fdiv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ five stages: a set pulse of about 120 ps
xmdnd1p dnd1 fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmdnd2n dnd2 dnd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmdnd2p dnd2 dnd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmdnd3n dnd3 dnd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmdnd3p dnd3 dnd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmdnd4n dnd4 dnd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmdnd4p dnd4 dnd3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmdnd5n dnd5 dnd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmdnd5p dnd5 dnd4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmdnsetna dnsetb fdiv mdnsets vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series: twice the chain's nfet
xmdnsetnb mdnsets dnd5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as its partner in the stack
xmdnsetpa dnsetb fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ one pfet alone ends the set pulse
xmdnsetpb dnsetb dnd5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as xmdnsetpa

* Down latch
xmdnqna qdn dnsetb mdnqs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series: qdn falls fast at reset
xmdnqnb mdnqs dnqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as its partner in the stack
xmdnqpa qdn dnsetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ sets qdn within the 120 ps pulse
xmdnqpb qdn dnqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ keeps qdn high once set
xmdnqbna dnqb rstb mdnqbs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series: latches before the set pulse ends
xmdnqbnb mdnqbs qdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as its partner in the stack
xmdnqbpa dnqb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ reset or clear lifts dnqb
xmdnqbpb dnqb qdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ keeps dnqb high while qdn is low

* Down drivers, true and complement aligned
xmdnan dnx1 qdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ small: light load on the latch
xmdnap dnx1 qdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ twice the nfet: even edges
xmdnbn dnx2 dnx1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ fan-out of about 2.5, feeds both branches
xmdnbp dnx2 dnx1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the nfet: even edges
xmdntgn dnx3 vdd dnx2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ pass gate stands in for one inverter delay
xmdntgp dnx3 vss dnx2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ twice the nfet: even edges through the pass gate
xmdncn dnx4 dnx3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as the complement branch's second stage
xmdncp dnx4 dnx3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ twice the nfet: even edges
xmdnfn dn dnx4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ same as the up side so the edges line up
xmdnfp dn dnx4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ twice the nfet: even edges
xmdndn dny3 dnx2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same load on dnx2 as the pass gate branch
xmdndp dny3 dnx2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ twice the nfet: even edges
xmdnen dny4 dny3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ same as the true branch's second stage
xmdnep dny4 dny3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ twice the nfet: even edges
xmdngn dnb dny4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ same as the up side so the edges line up
xmdngp dnb dny4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ twice the nfet: even edges

* Reset, both latches set
xmrstna rst0 qup mrsts vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ two in series: twice the chain's nfet
xmrstnb mrsts qdn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as its partner in the stack
xmrstpa rst0 qup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ one pfet alone ends the reset
xmrstpb rst0 qdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ same as xmrstpa
xmrd1n rst1 rst0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ four stages: a 250 ps pulse at zero skew, no dead zone
xmrd1p rst1 rst0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmrd2n rst2 rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmrd2p rst2 rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain
xmrd3n rst3 rst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the chain sets delay, not drive
xmrd3p rst3 rst2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet: even edges in the chain

* Clear into the last reset stage
xmclrn clr clrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the clear is slow and static
xmclrp clr clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet
xmrd4na rstb rst3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the chain's nfet: the NOR's drains would add 20 ps to the pulse
xmrd4nb rstb clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: holds both latches reset while clrb is low
xmrd4pa mrd4s clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ two in series at twice the chain's pfet keep the reset's end on time
xmrd4pb rstb rst3 mrd4s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ at the output: its source stays charged, since clr is low in use

* Wire estimates
xcwup up vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ route to the pump
xcwupb upb vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ route to the pump
xcwdn dn vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ route to the pump
xcwdnb dnb vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09   $ route to the pump
.ends pfd
