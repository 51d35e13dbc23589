* skilo charge pump: cascoded sources with switching aids, bleed, hold and window comparators
.subckt pump vdd vss vref up upb dn dnb icp2 icp1 icp0 hold out vlo vhi

* Auxiliary bias, about 10 uA
xrbias vdd nbt vss sky130_fd_pr__res_high_po w=0.5 l=175.86   $ 115 k: 10 uA from the rail for tails that need no accuracy
xmbias nbt nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA unit for every tail
xmpbsink pbt nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA into the pfet tail diode
xmpbias pbt pbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ pfet tail unit

* Reference current vref / 24 k
xmota1 dota xref tota vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ feedback input on the diode side
xmota2 gref vref tota vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xmota1
xmota3 dota dota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt mirror load: a regular pfet needs 1.3 V at sf, 1.71 V and -40 C and leaves the input pair in triode
xmota4 gref dota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches xmota3
xmotat tota nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA tail keeps the loop slow against the xref pole
xcota gref vdd sky130_fd_pr__cap_mim_m3_1 w=63.10 l=63.10   $ 8 pF: dominant pole of the reference loop
xmref xref gref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ lvt: 50 uA with 0.5 V across it at 1.71 V
xrref xref vss vss sky130_fd_pr__res_high_po w=1 l=72.68   $ 24 units of 1 k, same poly as R1 so Icp R1 tracks

* Reference copies
xmcopyn vbn gref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ copy into the nfet master
xmcopys r1250 gref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ copy into the level string
xmcopyc vbnc gref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ copy into the nfet cascode bias
xmmastere emaster vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ closed enable, same drop as in the slices
xmmaster vbn vbn emaster vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ same as a quarter sink, 50 uA

* Level string 1.25, 0.85, 0.45 V
xrstr3 r1250 r850 vss sky130_fd_pr__res_high_po w=1 l=23.45   $ 8 units: 0.40 V
xrstr2 r850 r450 vss sky130_fd_pr__res_high_po w=1 l=23.45   $ 8 units: 0.40 V
xrstr1 r450 vss vss sky130_fd_pr__res_high_po w=1 l=26.52   $ 9 units: 0.45 V

* Cascode gate biases
xmbnc vbnc vbnc snc vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ same density as a quarter nfet cascode
xrbnc snc vss vss sky130_fd_pr__res_high_po w=1 l=17.29   $ 6 units: sink drains held near 0.30 V
xmsinkc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ 50 uA for the pfet cascode bias
xmbpc vbpc vbpc spc vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ same density as a quarter pfet cascode
xrbpc vdd spc vss sky130_fd_pr__res_high_po w=1 l=20.37   $ 7 units: source drains held 0.35 V below vdd

* Replica branch, its cascode drain is the vbp diode
xmrpe eprep vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 mult=2 m=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ closed enable, same drop as in the slices
xmrps aprep vbp eprep vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=8 mult=2 m=2 ad=14.5 as=18.125 pd=102.32 ps=127.9   $ two quarters, 100 uA
xmrpw bprep vss aprep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ closed switch, same drop as in use
xmrpc vbp vbpc bprep vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=2 m=2 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ two quarter cascodes
xmrnc vbp vbnc bnrep vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=2 m=2 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ two quarter cascodes
xmrnw bnrep vdd anrep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ closed switch
xmrne enrep vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 mult=2 m=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ closed enable
xmrns anrep vbn enrep vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 mult=2 m=2 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ two quarters, 100 uA

* Code enables
xmholdinvn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmholdinvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmen1invn enb1 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmen1invp enb1 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmen1bufn en1 enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmen1bufp en1 enb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmen2invn enb2 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmen2invp enb2 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmen2bufn en2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmen2bufp en2 enb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmen3invn enb3 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmen3invp enb3 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmen3bufn en3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmen3bufp en3 enb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* Hold turns every switch off and every aid on, so the sources keep running
xmgupbna swp up mgupbs vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ drives 32 switch gates
xmgupbnb mgupbs holdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmgupbpa swp up vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmgupbpb swp holdb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmgupna aidp upb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ drives 32 aid gates
xmgupnb aidp hold vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmguppa mgups upb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmguppb aidp hold mgups vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmgdnna swn dnb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16   $ drives 32 switch gates
xmgdnnb swn hold vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmgdnpa mgdns dnb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmgdnpb swn hold mgdns vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xmgdnbna aidn dn mgdnbs vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16   $ drives 32 aid gates
xmgdnbnb mgdnbs holdb vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmgdnbpa aidn dn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xmgdnbpb aidn holdb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* Slices: source, switch at its drain, aid that steers the current into a dummy cascode
* while the switch is open, then the cascode. After A Design of a Frequency Synthesizer
* for DTV Tuners, Section II.4. Every slice is 200 uA, four quarters of 50 uA.

* Up slice 0, 200 uA always on
xmup0e ep0 vss vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 mult=4 m=4 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ enable at the source: the vbp line never sees a gate switch
xmup0s ap0 vbp ep0 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=8 mult=4 m=4 ad=14.5 as=18.125 pd=102.32 ps=127.9   $ lvt for headroom, 400 um2 a quarter for matching
xmup0w bp0 swp ap0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ short regular pfet keeps the gate load small
xmup0a dp0 aidp ap0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ aid: steers the source while up is low
xmup0c out vbpc bp0 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=4 m=4 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ wide: out reaches 1.25 V at ss_m40
xmup0d vss vbpc dp0 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=4 m=4 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ dummy cascode keeps the source drain charged

* Down slice 0, 200 uA always on
xmdn0e en0s vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 mult=4 m=4 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ enable at the source
xmdn0s an0 vbn en0s vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 mult=4 m=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ 128 um2 a quarter for matching
xmdn0w bn0 swn an0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ a few mV of drop at 50 uA
xmdn0a dd0 aidn an0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ aid: steers the sink while dn is low
xmdn0c out vbnc bn0 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=4 m=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ L = 1 for output resistance at ff
xmdn0d vdd vbnc dd0 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=4 m=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ dummy cascode keeps the sink drain charged

* Up slice 1, 200 uA on icp0
xmup1e ep1 enb1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 mult=4 m=4 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ enable at the source: the vbp line never sees a gate switch
xmup1s ap1 vbp ep1 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=8 mult=4 m=4 ad=14.5 as=18.125 pd=102.32 ps=127.9   $ lvt for headroom, 400 um2 a quarter for matching
xmup1w bp1 swp ap1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ short regular pfet keeps the gate load small
xmup1a dp1 aidp ap1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ aid: steers the source while up is low
xmup1c out vbpc bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=4 m=4 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ wide: out reaches 1.25 V at ss_m40
xmup1d vss vbpc dp1 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=4 m=4 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ dummy cascode keeps the source drain charged

* Down slice 1, 200 uA on icp0
xmdn1e en1s en1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 mult=4 m=4 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ enable at the source
xmdn1s an1 vbn en1s vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 mult=4 m=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ 128 um2 a quarter for matching
xmdn1w bn1 swn an1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ a few mV of drop at 50 uA
xmdn1a dd1 aidn an1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ aid: steers the sink while dn is low
xmdn1c out vbnc bn1 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=4 m=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ L = 1 for output resistance at ff
xmdn1d vdd vbnc dd1 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=4 m=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ dummy cascode keeps the sink drain charged

* Up slice 2, 400 uA on icp1
xmup2e ep2 enb2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 mult=8 m=8 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ enable at the source: the vbp line never sees a gate switch
xmup2s ap2 vbp ep2 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=8 mult=8 m=8 ad=14.5 as=18.125 pd=102.32 ps=127.9   $ lvt for headroom, 400 um2 a quarter for matching
xmup2w bp2 swp ap2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ short regular pfet keeps the gate load small
xmup2a dp2 aidp ap2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ aid: steers the source while up is low
xmup2c out vbpc bp2 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=8 m=8 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ wide: out reaches 1.25 V at ss_m40
xmup2d vss vbpc dp2 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=8 m=8 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ dummy cascode keeps the source drain charged

* Down slice 2, 400 uA on icp1
xmdn2e en2s en2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 mult=8 m=8 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ enable at the source
xmdn2s an2 vbn en2s vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 mult=8 m=8 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ 128 um2 a quarter for matching
xmdn2w bn2 swn an2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ a few mV of drop at 50 uA
xmdn2a dd2 aidn an2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ aid: steers the sink while dn is low
xmdn2c out vbnc bn2 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=8 m=8 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ L = 1 for output resistance at ff
xmdn2d vdd vbnc dd2 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=8 m=8 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ dummy cascode keeps the sink drain charged

* Up slice 3, 800 uA on icp2
xmup3e ep3 enb3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 mult=16 m=16 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ enable at the source: the vbp line never sees a gate switch
xmup3s ap3 vbp ep3 vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=4 nf=8 mult=16 m=16 ad=14.5 as=18.125 pd=102.32 ps=127.9   $ lvt for headroom, 400 um2 a quarter for matching
xmup3w bp3 swp ap3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ short regular pfet keeps the gate load small
xmup3a dp3 aidp ap3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ aid: steers the source while up is low
xmup3c out vbpc bp3 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=16 m=16 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ wide: out reaches 1.25 V at ss_m40
xmup3d vss vbpc dp3 vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 mult=16 m=16 ad=13.92 as=17.4 pd=98.32 ps=122.9   $ dummy cascode keeps the source drain charged

* Down slice 3, 800 uA on icp2
xmdn3e en3s en3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 mult=16 m=16 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ enable at the source
xmdn3s an3 vbn en3s vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 mult=16 m=16 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ 128 um2 a quarter for matching
xmdn3w bn3 swn an3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ a few mV of drop at 50 uA
xmdn3a dd3 aidn an3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ aid: steers the sink while dn is low
xmdn3c out vbnc bn3 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=16 m=16 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ L = 1 for output resistance at ff
xmdn3d vdd vbnc dd3 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 mult=16 m=16 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ dummy cascode keeps the sink drain charged

* Bleed, 35 uA beside each 200 uA slice and enabled with it, so the detector offset is
* the same at every code. Each slice flows all the time, into out while hold is low and
* into a dummy cascode while hold is high. Switched at its source it took about 150 ns
* to come back after hold fell, because the source step coupled through its gate into vbn.

* Bleed steering of the coded slices
* A slice whose bit is clear stays on its dummy cascode. Left on out, the idle sources'
* gates would add 4.4 pF to node A at 0.3 V and 2.3 pF at 0.5 V (code 1, tt).
xmbsw1na bsw1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbsw1nb bsw1 enb1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbsw1pa mbsw1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   $ two in series: an inverter's pull-up
xmbsw1pb bsw1 enb1 mbsw1 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmbaid1n baid1 bsw1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbaid1p baid1 bsw1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmbsw2na bsw2 hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbsw2nb bsw2 enb2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbsw2pa mbsw2 hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   $ two in series: an inverter's pull-up
xmbsw2pb bsw2 enb2 mbsw2 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmbaid2n baid2 bsw2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbaid2p baid2 bsw2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmbsw3na bsw3 hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbsw3nb bsw3 enb3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbsw3pa mbsw3 hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78   $ two in series: an inverter's pull-up
xmbsw3pb bsw3 enb3 mbsw3 vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xmbaid3n baid3 bsw3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmbaid3p baid3 bsw3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* Bleed slice 0, 35 uA always on
xmbleed0e ebl0 vdd vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98   $ closed enable, same drop as in the slices
xmbleed0s abl0 vbn ebl0 vss sky130_fd_pr__nfet_01v8 w=22.4 l=4 nf=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ 0.7 quarter: 35 uA
xmbleed0w bbl0 holdb abl0 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ 0.7 quarter switch: into out while hold is low
xmbleed0a dbl0 hold abl0 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ aid: steers the bleed while hold is high
xmbleed0c out vbnc bbl0 vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ 0.7 quarter cascode
xmbleed0d vdd vbnc dbl0 vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ dummy cascode keeps the bleed's source drain charged

* Bleed slice 1, 35 uA on icp0
xmbleed1e ebl1 en1 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=1 ad=3.248 as=3.248 pd=22.98 ps=22.98   $ 0.7 of a slice enable: same drop as in the slices
xmbleed1s abl1 vbn ebl1 vss sky130_fd_pr__nfet_01v8 w=22.4 l=4 nf=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ 0.7 quarter: 35 uA
xmbleed1w bbl1 bsw1 abl1 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ 0.7 quarter switch: into out while hold is low and the bit is set
xmbleed1a dbl1 baid1 abl1 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ aid: steers the bleed while hold is high or the bit is clear
xmbleed1c out vbnc bbl1 vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ 0.7 quarter cascode
xmbleed1d vdd vbnc dbl1 vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ dummy cascode keeps the bleed's source drain charged

* Bleed slice 2, 70 uA on icp1
xmbleed2e ebl2 en2 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=1 mult=2 m=2 ad=3.248 as=3.248 pd=22.98 ps=22.98   $ 0.7 of a slice enable: same drop as in the slices
xmbleed2s abl2 vbn ebl2 vss sky130_fd_pr__nfet_01v8 w=22.4 l=4 nf=2 mult=2 m=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ two 0.7 quarters: 70 uA
xmbleed2w bbl2 bsw2 abl2 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 mult=2 m=2 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ 0.7 quarter switches: into out while hold is low and the bit is set
xmbleed2a dbl2 baid2 abl2 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 mult=2 m=2 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ aid: steers the bleed while hold is high or the bit is clear
xmbleed2c out vbnc bbl2 vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=2 mult=2 m=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ two 0.7 quarter cascodes
xmbleed2d vdd vbnc dbl2 vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=2 mult=2 m=2 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ dummy cascode keeps the bleed's source drain charged

* Bleed slice 3, 140 uA on icp2
xmbleed3e ebl3 en3 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=1 mult=4 m=4 ad=3.248 as=3.248 pd=22.98 ps=22.98   $ 0.7 of a slice enable: same drop as in the slices
xmbleed3s abl3 vbn ebl3 vss sky130_fd_pr__nfet_01v8 w=22.4 l=4 nf=2 mult=4 m=4 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ four 0.7 quarters: 140 uA
xmbleed3w bbl3 bsw3 abl3 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 mult=4 m=4 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ 0.7 quarter switches: into out while hold is low and the bit is set
xmbleed3a dbl3 baid3 abl3 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 mult=4 m=4 ad=0.812 as=0.812 pd=6.18 ps=6.18   $ aid: steers the bleed while hold is high or the bit is clear
xmbleed3c out vbnc bbl3 vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=2 mult=4 m=4 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ four 0.7 quarter cascodes
xmbleed3d vdd vbnc dbl3 vss sky130_fd_pr__nfet_01v8 w=22.4 l=1 nf=2 mult=4 m=4 ad=3.248 as=6.496 pd=22.98 ps=45.96   $ dummy cascode keeps the bleed's source drain charged

* Hold buffer and switch
xmhold1 dhold r850 thold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ lvt: 0.85 V input at ss_m40
xmhold2 vhold vhold thold vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ matches xmhold1
xmhold3 dhold dhold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ mirror load
xmhold4 vhold dhold vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ mirror load
xmholdt thold nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 40 uA: the filter slews 0.4 V in 1.6 us
xmholdn out hold vhold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 1 k with the pfet
xmholdp out holdb vhold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ about 1 k with the nfet

* High comparator, out above 1.25 V
xmhi1 dhi out thi vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ small: gate load on out
xmhi2 ohi r1250 thi vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhi3 dhi dhi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhi4 ohi dhi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhit thi nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA
xmhi5 chi ohi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ gain stage to full swing
xmhi6 chi nbt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA load
xmhioutn vhi chi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhioutp vhi chi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Low comparator, out below 0.45 V
xmlo1 dlo out tlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pfet pair for the 0.45 V input
xmlo2 olo r450 tlo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlo3 dlo dlo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlo4 olo dlo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlot tlo pbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 10 uA
xmlo5 clo olo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gain stage to full swing
xmlo6 clo pbt vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 10 uA load
xmloout1n clob clo vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmloout1p clob clo vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmloout2n vlo clob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmloout2p vlo clob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wire estimates
xcwout out vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   $ out runs past eight slices and the comparators
xcwvbp vbp vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01   $ vbp spans the up slices
xcwvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01   $ vbn spans the down slices
.ends pump
