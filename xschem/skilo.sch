v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {skilo top level} -400 -700 0 0 0.4 0.4 {}
C {ldo.sym} 0 0 0 0 {name=xldo}
C {lab_pin.sym} -100 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -10 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 10 0 0 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} -100 30 0 0 {name=l4 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 100 -30 0 1 {name=l5 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 100 -10 0 1 {name=l6 sig_type=std_logic lab=nbias}
C {vco.sym} 400 0 0 0 {name=xvco}
C {lab_pin.sym} 300 -40 0 0 {name=l7 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 300 -20 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 300 20 0 0 {name=l10 sig_type=std_logic lab=tp}
C {lab_pin.sym} 300 40 0 0 {name=l11 sig_type=std_logic lab=tn}
C {bank.sym} 800 0 0 0 {name=xbank}
C {lab_pin.sym} 700 -140 0 0 {name=l12 sig_type=std_logic lab=tp}
C {lab_pin.sym} 700 -120 0 0 {name=l13 sig_type=std_logic lab=tn}
C {lab_pin.sym} 700 -100 0 0 {name=l14 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 700 -80 0 0 {name=l15 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 700 -60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -40 0 0 {name=l17 sig_type=std_logic lab=t6_b}
C {lab_pin.sym} 700 -20 0 0 {name=l18 sig_type=std_logic lab=t5_b}
C {lab_pin.sym} 700 0 0 0 {name=l19 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} 700 20 0 0 {name=l20 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 700 40 0 0 {name=l21 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 700 60 0 0 {name=l22 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 700 80 0 0 {name=l23 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 700 100 0 0 {name=l24 sig_type=std_logic lab=b2_b}
C {lab_pin.sym} 700 120 0 0 {name=l25 sig_type=std_logic lab=b1_b}
C {lab_pin.sym} 700 140 0 0 {name=l26 sig_type=std_logic lab=b0_b}
C {coil.sym} 1200 0 0 0 {name=xcoil}
C {lab_pin.sym} 1100 -20 0 0 {name=l27 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1100 0 0 0 {name=l28 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1100 20 0 0 {name=l29 sig_type=std_logic lab=ct}
C {div2.sym} 1600 0 0 0 {name=xdiv2}
C {lab_pin.sym} 1500 -40 0 0 {name=l30 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1500 -20 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 0 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1500 20 0 0 {name=l33 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1500 40 0 0 {name=l34 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1700 -40 0 1 {name=l35 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1700 -20 0 1 {name=l36 sig_type=std_logic lab=in}
C {lab_pin.sym} 1700 0 0 1 {name=l37 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1700 20 0 1 {name=l38 sig_type=std_logic lab=qn}
C {buf.sym} 2000 0 0 0 {name=xbuf}
C {lab_pin.sym} 1900 -60 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 -40 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -20 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1900 0 0 0 {name=l42 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1900 20 0 0 {name=l43 sig_type=std_logic lab=in}
C {lab_pin.sym} 1900 40 0 0 {name=l44 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1900 60 0 0 {name=l45 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2100 -60 0 1 {name=l46 sig_type=std_logic lab=lo_ip}
C {lab_pin.sym} 2100 -40 0 1 {name=l47 sig_type=std_logic lab=lo_in}
C {lab_pin.sym} 2100 -20 0 1 {name=l48 sig_type=std_logic lab=lo_qp}
C {lab_pin.sym} 2100 0 0 1 {name=l49 sig_type=std_logic lab=lo_qn}
C {c2c.sym} 0 500 0 0 {name=xc2c}
C {lab_pin.sym} -100 470 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 490 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 510 0 0 {name=l52 sig_type=std_logic lab=ip}
C {lab_pin.sym} -100 530 0 0 {name=l53 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 470 0 1 {name=l54 sig_type=std_logic lab=ck}
C {mmd.sym} 400 500 0 0 {name=xmmd}
C {lab_pin.sym} 300 410 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 430 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 450 0 0 {name=l57 sig_type=std_logic lab=ck}
C {lab_pin.sym} 300 470 0 0 {name=l58 sig_type=std_logic lab=rstb_b}
C {lab_pin.sym} 300 490 0 0 {name=l59 sig_type=std_logic lab=m3_b}
C {lab_pin.sym} 300 510 0 0 {name=l60 sig_type=std_logic lab=m2_b}
C {lab_pin.sym} 300 530 0 0 {name=l61 sig_type=std_logic lab=m1_b}
C {lab_pin.sym} 300 550 0 0 {name=l62 sig_type=std_logic lab=m0_b}
C {lab_pin.sym} 300 570 0 0 {name=l63 sig_type=std_logic lab=a1_b}
C {lab_pin.sym} 300 590 0 0 {name=l64 sig_type=std_logic lab=a0_b}
C {lab_pin.sym} 500 410 0 1 {name=l65 sig_type=std_logic lab=fdiv}
C {pfd.sym} 800 500 0 0 {name=xpfd}
C {lab_pin.sym} 700 470 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 490 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 510 0 0 {name=l68 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 700 530 0 0 {name=l69 sig_type=std_logic lab=fdiv}
C {lab_pin.sym} 700 550 0 0 {name=l205 sig_type=std_logic lab=clrb_b}
C {lab_pin.sym} 900 470 0 1 {name=l70 sig_type=std_logic lab=up}
C {lab_pin.sym} 900 490 0 1 {name=l71 sig_type=std_logic lab=upb}
C {lab_pin.sym} 900 510 0 1 {name=l72 sig_type=std_logic lab=dn}
C {lab_pin.sym} 900 530 0 1 {name=l73 sig_type=std_logic lab=dnb}
C {pump.sym} 1200 500 0 0 {name=xpump}
C {lab_pin.sym} 1100 390 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 410 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 430 0 0 {name=l76 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1100 450 0 0 {name=l77 sig_type=std_logic lab=up}
C {lab_pin.sym} 1100 470 0 0 {name=l78 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1100 490 0 0 {name=l79 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1100 510 0 0 {name=l80 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1100 530 0 0 {name=l81 sig_type=std_logic lab=icp2_b}
C {lab_pin.sym} 1100 550 0 0 {name=l82 sig_type=std_logic lab=icp1_b}
C {lab_pin.sym} 1100 570 0 0 {name=l83 sig_type=std_logic lab=icp0_b}
C {lab_pin.sym} 1100 590 0 0 {name=l84 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1100 610 0 0 {name=l85 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1300 390 0 1 {name=l86 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1300 410 0 1 {name=l87 sig_type=std_logic lab=vhi}
C {filt.sym} 1600 500 0 0 {name=xfilt}
C {lab_pin.sym} 1500 480 0 0 {name=l88 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 1500 500 0 0 {name=l89 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1500 520 0 0 {name=l90 sig_type=std_logic lab=vss}
C {skilo_ctrl.sym} 2000 500 0 0 {name=xctrl}
C {lab_pin.sym} 1900 280 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 300 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 320 0 0 {name=l93 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 1900 340 0 0 {name=l94 sig_type=std_logic lab=fdiv_b}
C {lab_pin.sym} 1900 360 0 0 {name=l95 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1900 380 0 0 {name=l96 sig_type=std_logic lab=sclk}
C {lab_pin.sym} 1900 400 0 0 {name=l97 sig_type=std_logic lab=sen}
C {lab_pin.sym} 1900 420 0 0 {name=l98 sig_type=std_logic lab=sdi}
C {lab_pin.sym} 1900 440 0 0 {name=l99 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1900 460 0 0 {name=l100 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1900 480 0 0 {name=l101 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 2100 280 0 1 {name=l102 sig_type=std_logic lab=sdo}
C {lab_pin.sym} 2100 300 0 1 {name=l206 sig_type=std_logic lab=lock}
C {lab_pin.sym} 2100 320 0 1 {name=l103 sig_type=std_logic lab=en}
C {lab_pin.sym} 2100 340 0 1 {name=l104 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2100 360 0 1 {name=l105 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2100 380 0 1 {name=l207 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 2100 400 0 1 {name=l106 sig_type=std_logic lab=m3}
C {lab_pin.sym} 2100 420 0 1 {name=l107 sig_type=std_logic lab=m2}
C {lab_pin.sym} 2100 440 0 1 {name=l108 sig_type=std_logic lab=m1}
C {lab_pin.sym} 2100 460 0 1 {name=l109 sig_type=std_logic lab=m0}
C {lab_pin.sym} 2100 480 0 1 {name=l110 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2100 500 0 1 {name=l111 sig_type=std_logic lab=a0}
C {lab_pin.sym} 2100 520 0 1 {name=l112 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2100 540 0 1 {name=l113 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2100 560 0 1 {name=l114 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2100 580 0 1 {name=l115 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2100 600 0 1 {name=l116 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2100 620 0 1 {name=l117 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2100 640 0 1 {name=l118 sig_type=std_logic lab=t0}
C {lab_pin.sym} 2100 660 0 1 {name=l119 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 680 0 1 {name=l120 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2100 700 0 1 {name=l121 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2100 720 0 1 {name=l122 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 2100 740 0 1 {name=l123 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 2100 760 0 1 {name=l124 sig_type=std_logic lab=icp0}
C {sky130_stdcells/buf_2.sym} 0 1200 0 0 {name=xb_en VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1200 0 0 {name=l125 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 1200 0 1 {name=l126 sig_type=std_logic lab=en_b}
C {sky130_stdcells/buf_2.sym} 200 1200 0 0 {name=xb_rstb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1200 0 0 {name=l127 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 240 1200 0 1 {name=l128 sig_type=std_logic lab=rstb_b}
C {sky130_stdcells/buf_2.sym} 400 1200 0 0 {name=xb_hold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1200 0 0 {name=l129 sig_type=std_logic lab=hold}
C {lab_pin.sym} 440 1200 0 1 {name=l130 sig_type=std_logic lab=hold_b}
C {sky130_stdcells/buf_2.sym} 600 1200 0 0 {name=xb_m3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1200 0 0 {name=l131 sig_type=std_logic lab=m3}
C {lab_pin.sym} 640 1200 0 1 {name=l132 sig_type=std_logic lab=m3_b}
C {sky130_stdcells/buf_2.sym} 800 1200 0 0 {name=xb_m2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1200 0 0 {name=l133 sig_type=std_logic lab=m2}
C {lab_pin.sym} 840 1200 0 1 {name=l134 sig_type=std_logic lab=m2_b}
C {sky130_stdcells/buf_2.sym} 1000 1200 0 0 {name=xb_m1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1200 0 0 {name=l135 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1040 1200 0 1 {name=l136 sig_type=std_logic lab=m1_b}
C {sky130_stdcells/buf_2.sym} 1200 1200 0 0 {name=xb_m0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1200 0 0 {name=l137 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1240 1200 0 1 {name=l138 sig_type=std_logic lab=m0_b}
C {sky130_stdcells/buf_2.sym} 1400 1200 0 0 {name=xb_a1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1200 0 0 {name=l139 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1440 1200 0 1 {name=l140 sig_type=std_logic lab=a1_b}
C {sky130_stdcells/buf_2.sym} 1600 1200 0 0 {name=xb_clrb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 1200 0 0 {name=l208 sig_type=std_logic lab=clrb}
C {lab_pin.sym} 1640 1200 0 1 {name=l209 sig_type=std_logic lab=clrb_b}
C {sky130_stdcells/buf_2.sym} 0 1320 0 0 {name=xb_a0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1320 0 0 {name=l141 sig_type=std_logic lab=a0}
C {lab_pin.sym} 40 1320 0 1 {name=l142 sig_type=std_logic lab=a0_b}
C {sky130_stdcells/buf_2.sym} 200 1320 0 0 {name=xb_t6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1320 0 0 {name=l143 sig_type=std_logic lab=t6}
C {lab_pin.sym} 240 1320 0 1 {name=l144 sig_type=std_logic lab=t6_b}
C {sky130_stdcells/buf_2.sym} 400 1320 0 0 {name=xb_t5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1320 0 0 {name=l145 sig_type=std_logic lab=t5}
C {lab_pin.sym} 440 1320 0 1 {name=l146 sig_type=std_logic lab=t5_b}
C {sky130_stdcells/buf_2.sym} 600 1320 0 0 {name=xb_t4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1320 0 0 {name=l147 sig_type=std_logic lab=t4}
C {lab_pin.sym} 640 1320 0 1 {name=l148 sig_type=std_logic lab=t4_b}
C {sky130_stdcells/buf_2.sym} 800 1320 0 0 {name=xb_t3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1320 0 0 {name=l149 sig_type=std_logic lab=t3}
C {lab_pin.sym} 840 1320 0 1 {name=l150 sig_type=std_logic lab=t3_b}
C {sky130_stdcells/buf_2.sym} 1000 1320 0 0 {name=xb_t2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1320 0 0 {name=l151 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1040 1320 0 1 {name=l152 sig_type=std_logic lab=t2_b}
C {sky130_stdcells/buf_2.sym} 1200 1320 0 0 {name=xb_t1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1320 0 0 {name=l153 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1240 1320 0 1 {name=l154 sig_type=std_logic lab=t1_b}
C {sky130_stdcells/buf_2.sym} 1400 1320 0 0 {name=xb_t0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1320 0 0 {name=l155 sig_type=std_logic lab=t0}
C {lab_pin.sym} 1440 1320 0 1 {name=l156 sig_type=std_logic lab=t0_b}
C {sky130_stdcells/buf_2.sym} 0 1440 0 0 {name=xb_b2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1440 0 0 {name=l157 sig_type=std_logic lab=b2}
C {lab_pin.sym} 40 1440 0 1 {name=l158 sig_type=std_logic lab=b2_b}
C {sky130_stdcells/buf_2.sym} 200 1440 0 0 {name=xb_b1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1440 0 0 {name=l159 sig_type=std_logic lab=b1}
C {lab_pin.sym} 240 1440 0 1 {name=l160 sig_type=std_logic lab=b1_b}
C {sky130_stdcells/buf_2.sym} 400 1440 0 0 {name=xb_b0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1440 0 0 {name=l161 sig_type=std_logic lab=b0}
C {lab_pin.sym} 440 1440 0 1 {name=l162 sig_type=std_logic lab=b0_b}
C {sky130_stdcells/buf_2.sym} 600 1440 0 0 {name=xb_icp2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1440 0 0 {name=l163 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 640 1440 0 1 {name=l164 sig_type=std_logic lab=icp2_b}
C {sky130_stdcells/buf_2.sym} 800 1440 0 0 {name=xb_icp1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1440 0 0 {name=l165 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 840 1440 0 1 {name=l166 sig_type=std_logic lab=icp1_b}
C {sky130_stdcells/buf_2.sym} 1000 1440 0 0 {name=xb_icp0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1440 0 0 {name=l167 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 1040 1440 0 1 {name=l168 sig_type=std_logic lab=icp0_b}
C {sky130_stdcells/clkbuf_4.sym} 1200 1440 0 0 {name=xb_fdiv VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1440 0 0 {name=l169 sig_type=std_logic lab=fdiv}
C {lab_pin.sym} 1240 1440 0 1 {name=l170 sig_type=std_logic lab=fdiv_b}
C {sky130_stdcells/clkbuf_4.sym} 1400 1440 0 0 {name=xb_ref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1440 0 0 {name=l171 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1440 1440 0 1 {name=l172 sig_type=std_logic lab=ref_b}
C {capa.sym} 0 1700 0 0 {name=cw_tp m=1 value=6f}
C {lab_pin.sym} 0 1670 0 0 {name=l173 sig_type=std_logic lab=tp}
C {lab_pin.sym} 0 1730 0 0 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} 200 1700 0 0 {name=cw_tn m=1 value=6f}
C {lab_pin.sym} 200 1670 0 0 {name=l175 sig_type=std_logic lab=tn}
C {lab_pin.sym} 200 1730 0 0 {name=l176 sig_type=std_logic lab=vss}
C {capa.sym} 400 1700 0 0 {name=cw_ip m=1 value=12f}
C {lab_pin.sym} 400 1670 0 0 {name=l177 sig_type=std_logic lab=ip}
C {lab_pin.sym} 400 1730 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 600 1700 0 0 {name=cw_in m=1 value=12f}
C {lab_pin.sym} 600 1670 0 0 {name=l179 sig_type=std_logic lab=in}
C {lab_pin.sym} 600 1730 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 800 1700 0 0 {name=cw_qp m=1 value=8f}
C {lab_pin.sym} 800 1670 0 0 {name=l181 sig_type=std_logic lab=qp}
C {lab_pin.sym} 800 1730 0 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1700 0 0 {name=cw_qn m=1 value=8f}
C {lab_pin.sym} 1000 1670 0 0 {name=l183 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1000 1730 0 0 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1700 0 0 {name=cw_ck m=1 value=4f}
C {lab_pin.sym} 1200 1670 0 0 {name=l185 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1200 1730 0 0 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1700 0 0 {name=cw_fdiv m=1 value=6f}
C {lab_pin.sym} 1400 1670 0 0 {name=l187 sig_type=std_logic lab=fdiv}
C {lab_pin.sym} 1400 1730 0 0 {name=l188 sig_type=std_logic lab=vss}
C {capa.sym} 0 1850 0 0 {name=cw_fdiv_b m=1 value=20f}
C {lab_pin.sym} 0 1820 0 0 {name=l189 sig_type=std_logic lab=fdiv_b}
C {lab_pin.sym} 0 1880 0 0 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 200 1850 0 0 {name=cw_ref_b m=1 value=10f}
C {lab_pin.sym} 200 1820 0 0 {name=l191 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 200 1880 0 0 {name=l192 sig_type=std_logic lab=vss}
C {capa.sym} 400 1850 0 0 {name=cw_vctrl m=1 value=8f}
C {lab_pin.sym} 400 1820 0 0 {name=l193 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 400 1880 0 0 {name=l194 sig_type=std_logic lab=vss}
C {capa.sym} 600 1850 0 0 {name=cw_node_a m=1 value=5f}
C {lab_pin.sym} 600 1820 0 0 {name=l195 sig_type=std_logic lab=node_a}
C {lab_pin.sym} 600 1880 0 0 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 800 1850 0 0 {name=cw_up m=1 value=3f}
C {lab_pin.sym} 800 1820 0 0 {name=l197 sig_type=std_logic lab=up}
C {lab_pin.sym} 800 1880 0 0 {name=l198 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1850 0 0 {name=cw_upb m=1 value=3f}
C {lab_pin.sym} 1000 1820 0 0 {name=l199 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1000 1880 0 0 {name=l200 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1850 0 0 {name=cw_dn m=1 value=3f}
C {lab_pin.sym} 1200 1820 0 0 {name=l201 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1200 1880 0 0 {name=l202 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1850 0 0 {name=cw_dnb m=1 value=3f}
C {lab_pin.sym} 1400 1820 0 0 {name=l203 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1400 1880 0 0 {name=l204 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=sclk}
C {ipin.sym} -400 -420 0 0 {name=p6 lab=sen}
C {ipin.sym} -400 -390 0 0 {name=p7 lab=sdi}
C {ipin.sym} -400 -360 0 0 {name=p8 lab=preset}
C {opin.sym} -400 -330 0 0 {name=p9 lab=sdo}
C {opin.sym} -400 -300 0 0 {name=p10 lab=lock}
C {opin.sym} -400 -270 0 0 {name=p11 lab=lo_ip}
C {opin.sym} -400 -240 0 0 {name=p12 lab=lo_in}
C {opin.sym} -400 -210 0 0 {name=p13 lab=lo_qp}
C {opin.sym} -400 -180 0 0 {name=p14 lab=lo_qn}
