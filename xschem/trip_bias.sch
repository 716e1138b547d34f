v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {trip_bias: I_REF mirrors for the ladder feeds and the amplifier biases} -1400 -1100 0 0 0.4 0.4 {}
C {iopin.sym} -1400 -980 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1400 -940 0 0 {name=p2 lab=vss}
C {ipin.sym} -1400 -900 0 0 {name=p3 lab=iref}
C {ipin.sym} -1400 -860 0 0 {name=p4 lab=pd}
C {ipin.sym} -1400 -820 0 0 {name=p5 lab=pdb}
C {opin.sym} -1400 -780 0 0 {name=p6 lab=ia}
C {opin.sym} -1400 -740 0 0 {name=p7 lab=ib}
C {opin.sym} -1400 -700 0 0 {name=p8 lab=nb_buf}
C {opin.sym} -1400 -660 0 0 {name=p9 lab=nb_a1}
C {opin.sym} -1400 -620 0 0 {name=p10 lab=nb_a2}
C {opin.sym} -1400 -580 0 0 {name=p11 lab=ihold}
C {ipin.sym} -1400 -540 0 0 {name=p12 lab=vbias}
C {opin.sym} -1400 -500 0 0 {name=p13 lab=irail}
C {opin.sym} -1400 -460 0 0 {name=p14 lab=ioff}
C {opin.sym} -1400 -420 0 0 {name=p15 lab=ref_cascode}
C {ipin.sym} -1400 -380 0 0 {name=p16 lab=ref_gate}
C {opin.sym} -1400 -340 0 0 {name=p17 lab=copy_cascode}
C {ipin.sym} -1400 -300 0 0 {name=p18 lab=copy_gate}
T {The two regulation loops leave the cell at the cascode gates (ref_cascode to ref_gate,
copy_cascode to copy_gate) so that the loop bench can break them; trip_top joins each pair.} -1400 -260 0 0 0.2 0.2 {}
T {reference input} -960 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -900 0 0 {name=MCUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -930 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -920 -900 0 0 {name=l2 lab=pdb}
C {lab_pin.sym} -880 -870 0 1 {name=l3 lab=nbias}
C {lab_pin.sym} -880 -900 0 1 {name=l4 lab=vss}
T {2u/0.13u: passes 1 uA at ss_cold, where V_GS is
only 0.6 V, and leaks about 4 nA at ff_hot} -750 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -760 0 0 {name=MCLAMP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -790 0 1 {name=l5 lab=nbias}
C {lab_pin.sym} -920 -760 0 0 {name=l6 lab=pd}
C {lab_pin.sym} -880 -730 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -880 -760 0 1 {name=l8 lab=vss}
T {minimum size, least leakage} -750 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -620 0 0 {name=MCR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -650 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} -920 -620 0 0 {name=l10 lab=ref_gate}
C {lab_pin.sym} -880 -590 0 1 {name=l11 lab=ref_drain}
C {lab_pin.sym} -880 -620 0 1 {name=l12 lab=vss}
T {wide, so V_GS stays low and the
amplifier keeps 0.15 V of headroom} -750 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -480 0 0 {name=MR1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -510 0 1 {name=l13 lab=ref_stack}
C {lab_pin.sym} -920 -480 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} -880 -450 0 1 {name=l15 lab=ref_1}
C {lab_pin.sym} -880 -480 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -360 0 0 {name=MR2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -390 0 1 {name=l17 lab=ref_1}
C {lab_pin.sym} -920 -360 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} -880 -330 0 1 {name=l19 lab=ref_2}
C {lab_pin.sym} -880 -360 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -240 0 0 {name=MR3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -270 0 1 {name=l21 lab=ref_2}
C {lab_pin.sym} -920 -240 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} -880 -210 0 1 {name=l23 lab=ref_3}
C {lab_pin.sym} -880 -240 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -120 0 0 {name=MR4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -150 0 1 {name=l25 lab=ref_3}
C {lab_pin.sym} -920 -120 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} -880 -90 0 1 {name=l27 lab=ref_4}
C {lab_pin.sym} -880 -120 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 0 0 0 {name=MR5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 -30 0 1 {name=l29 lab=ref_4}
C {lab_pin.sym} -920 0 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} -880 30 0 1 {name=l31 lab=ref_5}
C {lab_pin.sym} -880 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 120 0 0 {name=MR6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 90 0 1 {name=l33 lab=ref_5}
C {lab_pin.sym} -920 120 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} -880 150 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -880 120 0 1 {name=l36 lab=vss}
T {six 2u/2u segments in series (W/L 1/6): V_GS
stays 65 mV above ia at ff_hot, 24 um2 gives
about 0.8% sigma a device, and the gate load
of MR, MA and MB sets the start-up time} -750 -510 0 0 0.2 0.2 {}
T {ladder A sink, same as MR} -260 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -480 0 0 {name=MA1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -510 0 1 {name=l37 lab=ia}
C {lab_pin.sym} -220 -480 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} -180 -450 0 1 {name=l39 lab=sink_1}
C {lab_pin.sym} -180 -480 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -360 0 0 {name=MA2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -390 0 1 {name=l41 lab=sink_1}
C {lab_pin.sym} -220 -360 0 0 {name=l42 lab=nbias}
C {lab_pin.sym} -180 -330 0 1 {name=l43 lab=sink_2}
C {lab_pin.sym} -180 -360 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -240 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l45 lab=sink_2}
C {lab_pin.sym} -220 -240 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} -180 -210 0 1 {name=l47 lab=sink_3}
C {lab_pin.sym} -180 -240 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -120 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -150 0 1 {name=l49 lab=sink_3}
C {lab_pin.sym} -220 -120 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} -180 -90 0 1 {name=l51 lab=sink_4}
C {lab_pin.sym} -180 -120 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MA5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l53 lab=sink_4}
C {lab_pin.sym} -220 0 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} -180 30 0 1 {name=l55 lab=sink_5}
C {lab_pin.sym} -180 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 120 0 0 {name=MA6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 90 0 1 {name=l57 lab=sink_5}
C {lab_pin.sym} -220 120 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} -180 150 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -180 120 0 1 {name=l60 lab=vss}
T {copy for ladder B, same as MCR and MR} 240 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=MCB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 1 {name=l61 lab=pbias}
C {lab_pin.sym} 280 -900 0 0 {name=l62 lab=copy_gate}
C {lab_pin.sym} 320 -870 0 1 {name=l63 lab=copy_switch}
C {lab_pin.sym} 320 -900 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -760 0 0 {name=MCUTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -790 0 1 {name=l65 lab=copy_switch}
C {lab_pin.sym} 280 -760 0 0 {name=l66 lab=pdb}
C {lab_pin.sym} 320 -730 0 1 {name=l67 lab=copy_drain}
C {lab_pin.sym} 320 -760 0 1 {name=l68 lab=vss}
T {cuts the leakage path from the
clamped pbias in power-down} 450 -790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l69 lab=copy_drain}
C {lab_pin.sym} 280 -480 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 320 -450 0 1 {name=l71 lab=copy_1}
C {lab_pin.sym} 320 -480 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -360 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -390 0 1 {name=l73 lab=copy_1}
C {lab_pin.sym} 280 -360 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 320 -330 0 1 {name=l75 lab=copy_2}
C {lab_pin.sym} 320 -360 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l77 lab=copy_2}
C {lab_pin.sym} 280 -240 0 0 {name=l78 lab=nbias}
C {lab_pin.sym} 320 -210 0 1 {name=l79 lab=copy_3}
C {lab_pin.sym} 320 -240 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MB4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l81 lab=copy_3}
C {lab_pin.sym} 280 -120 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 320 -90 0 1 {name=l83 lab=copy_4}
C {lab_pin.sym} 320 -120 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MB5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l85 lab=copy_4}
C {lab_pin.sym} 280 0 0 0 {name=l86 lab=nbias}
C {lab_pin.sym} 320 30 0 1 {name=l87 lab=copy_5}
C {lab_pin.sym} 320 0 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MB6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l89 lab=copy_5}
C {lab_pin.sym} 280 120 0 0 {name=l90 lab=nbias}
C {lab_pin.sym} 320 150 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l92 lab=vss}
T {drain-matching amplifiers: R holds ref_drain at vbias, and the replica below drops it by
what an active ladder and its feed switch drop, so MR sees the V_DS that MA sees at a trip.
B holds copy_drain at ref_stack. R must not sense ia itself: the ladder sets ia, and that
loop latches with nbias high} 840 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -960 0 0 {name=MTR l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -990 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 880 -960 0 0 {name=l94 lab=pd}
C {lab_pin.sym} 920 -930 0 1 {name=l95 lab=r_tail}
C {lab_pin.sym} 920 -960 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -820 0 0 {name=MIR1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -850 0 1 {name=l97 lab=r_tail}
C {lab_pin.sym} 880 -820 0 0 {name=l98 lab=ref_drain}
C {lab_pin.sym} 920 -790 0 1 {name=l99 lab=r_input}
C {lab_pin.sym} 920 -820 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=MIR2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 1 {name=l101 lab=r_input}
C {lab_pin.sym} 880 -700 0 0 {name=l102 lab=ref_drain}
C {lab_pin.sym} 920 -670 0 1 {name=l103 lab=ref_cascode}
C {lab_pin.sym} 920 -700 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -820 0 0 {name=MSR1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -850 0 1 {name=l105 lab=r_tail}
C {lab_pin.sym} 1130 -820 0 0 {name=l106 lab=vbias}
C {lab_pin.sym} 1170 -790 0 1 {name=l107 lab=r_sense}
C {lab_pin.sym} 1170 -820 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -700 0 0 {name=MSR2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -730 0 1 {name=l109 lab=r_sense}
C {lab_pin.sym} 1130 -700 0 0 {name=l110 lab=vbias}
C {lab_pin.sym} 1170 -670 0 1 {name=l111 lab=r_mirror}
C {lab_pin.sym} 1170 -700 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -560 0 0 {name=MOR2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -590 0 1 {name=l113 lab=ref_cascode}
C {lab_pin.sym} 880 -560 0 0 {name=l114 lab=r_mirror}
C {lab_pin.sym} 920 -530 0 1 {name=l115 lab=r_output}
C {lab_pin.sym} 920 -560 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -440 0 0 {name=MOR1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -470 0 1 {name=l117 lab=r_output}
C {lab_pin.sym} 880 -440 0 0 {name=l118 lab=r_mirror}
C {lab_pin.sym} 920 -410 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 -440 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -560 0 0 {name=MLR2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -590 0 1 {name=l121 lab=r_mirror}
C {lab_pin.sym} 1130 -560 0 0 {name=l122 lab=r_mirror}
C {lab_pin.sym} 1170 -530 0 1 {name=l123 lab=r_load}
C {lab_pin.sym} 1170 -560 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -440 0 0 {name=MLR1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -470 0 1 {name=l125 lab=r_load}
C {lab_pin.sym} 1130 -440 0 0 {name=l126 lab=r_mirror}
C {lab_pin.sym} 1170 -410 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1170 -440 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -760 0 0 {name=CCR model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -790 0 1 {name=l129 lab=ref_cascode}
C {lab_pin.sym} 1400 -730 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -560 0 0 {name=MKR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=l131 lab=ref_cascode}
C {lab_pin.sym} 1380 -560 0 0 {name=l132 lab=pd}
C {lab_pin.sym} 1420 -530 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1420 -560 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -440 0 0 {name=MKR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 1 {name=l135 lab=r_mirror}
C {lab_pin.sym} 1380 -440 0 0 {name=l136 lab=pd}
C {lab_pin.sym} 1420 -410 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1420 -440 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -260 0 0 {name=MTB l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -290 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 880 -260 0 0 {name=l140 lab=pd}
C {lab_pin.sym} 920 -230 0 1 {name=l141 lab=b_tail}
C {lab_pin.sym} 920 -260 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -120 0 0 {name=MIB1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -150 0 1 {name=l143 lab=b_tail}
C {lab_pin.sym} 880 -120 0 0 {name=l144 lab=copy_drain}
C {lab_pin.sym} 920 -90 0 1 {name=l145 lab=b_input}
C {lab_pin.sym} 920 -120 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MIB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l147 lab=b_input}
C {lab_pin.sym} 880 0 0 0 {name=l148 lab=copy_drain}
C {lab_pin.sym} 920 30 0 1 {name=l149 lab=copy_cascode}
C {lab_pin.sym} 920 0 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -120 0 0 {name=MSB1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -150 0 1 {name=l151 lab=b_tail}
C {lab_pin.sym} 1130 -120 0 0 {name=l152 lab=ref_stack}
C {lab_pin.sym} 1170 -90 0 1 {name=l153 lab=b_sense}
C {lab_pin.sym} 1170 -120 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 0 0 0 {name=MSB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -30 0 1 {name=l155 lab=b_sense}
C {lab_pin.sym} 1130 0 0 0 {name=l156 lab=ref_stack}
C {lab_pin.sym} 1170 30 0 1 {name=l157 lab=b_mirror}
C {lab_pin.sym} 1170 0 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=MOB2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 110 0 1 {name=l159 lab=copy_cascode}
C {lab_pin.sym} 880 140 0 0 {name=l160 lab=b_mirror}
C {lab_pin.sym} 920 170 0 1 {name=l161 lab=b_output}
C {lab_pin.sym} 920 140 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MOB1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l163 lab=b_output}
C {lab_pin.sym} 880 260 0 0 {name=l164 lab=b_mirror}
C {lab_pin.sym} 920 290 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 920 260 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 140 0 0 {name=MLB2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 110 0 1 {name=l167 lab=b_mirror}
C {lab_pin.sym} 1130 140 0 0 {name=l168 lab=b_mirror}
C {lab_pin.sym} 1170 170 0 1 {name=l169 lab=b_load}
C {lab_pin.sym} 1170 140 0 1 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 260 0 0 {name=MLB1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 230 0 1 {name=l171 lab=b_load}
C {lab_pin.sym} 1130 260 0 0 {name=l172 lab=b_mirror}
C {lab_pin.sym} 1170 290 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1170 260 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -60 0 0 {name=CCB model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -90 0 1 {name=l175 lab=copy_cascode}
C {lab_pin.sym} 1400 -30 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=MKB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=l177 lab=copy_cascode}
C {lab_pin.sym} 1380 140 0 0 {name=l178 lab=pd}
C {lab_pin.sym} 1420 170 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 1420 140 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MKB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l181 lab=b_mirror}
C {lab_pin.sym} 1380 260 0 0 {name=l182 lab=pd}
C {lab_pin.sym} 1420 290 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1420 260 0 1 {name=l184 lab=vss}
T {tails 0.3u/10u on pd: 0.4 to 1.3 uA that need
no bias, so both loops start on their own} 1550 -990 0 0 0.2 0.2 {}
T {inputs 2u/4u under 2u/1u: small, to keep the
drain-node pole above the loop crossover} 1550 -830 0 0 0.2 0.2 {}
T {CC 12u x 12u MIM (about 0.22 pF): the 8u square left
49 degrees at ff_cold (loop bench, ref_pm_deg and copy_pm_deg)} 1550 -760 0 0 0.2 0.2 {}
T {loads 0.5u/10u under 4u/4u: low gm, and the
mirror node sits near the output level} 1550 -570 0 0 0.2 0.2 {}
T {PMOS mirror, 2u/8u under 2u/1u: strong
inversion matches to 0.5% in little area} 2040 -1100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -960 0 0 {name=MPD1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -990 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2080 -960 0 0 {name=l186 lab=pbias}
C {lab_pin.sym} 2120 -930 0 1 {name=l187 lab=pdiode_mid}
C {lab_pin.sym} 2120 -960 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -840 0 0 {name=MPD2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -870 0 1 {name=l189 lab=pdiode_mid}
C {lab_pin.sym} 2080 -840 0 0 {name=l190 lab=pbias}
C {lab_pin.sym} 2120 -810 0 1 {name=l191 lab=pbias}
C {lab_pin.sym} 2120 -840 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -960 0 0 {name=MPB1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -990 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2330 -960 0 0 {name=l194 lab=pbias}
C {lab_pin.sym} 2370 -930 0 1 {name=l195 lab=ib_mid}
C {lab_pin.sym} 2370 -960 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -840 0 0 {name=MPB2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2370 -870 0 1 {name=l197 lab=ib_mid}
C {lab_pin.sym} 2330 -840 0 0 {name=l198 lab=pbias}
C {lab_pin.sym} 2370 -810 0 1 {name=l199 lab=ib}
C {lab_pin.sym} 2370 -840 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -960 0 0 {name=MPH1 l=8u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -990 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2580 -960 0 0 {name=l202 lab=pbias}
C {lab_pin.sym} 2620 -930 0 1 {name=l203 lab=ihold_mid}
C {lab_pin.sym} 2620 -960 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -840 0 0 {name=MPH2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -870 0 1 {name=l205 lab=ihold_mid}
C {lab_pin.sym} 2580 -840 0 0 {name=l206 lab=pbias}
C {lab_pin.sym} 2620 -810 0 1 {name=l207 lab=ihold}
C {lab_pin.sym} 2620 -840 0 1 {name=l208 lab=vdd}
T {0.45u wide for about 0.26 uA} 2750 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -680 0 0 {name=MPCLAMP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -710 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2080 -680 0 0 {name=l210 lab=pdb}
C {lab_pin.sym} 2120 -650 0 1 {name=l211 lab=pbias}
C {lab_pin.sym} 2120 -680 0 1 {name=l212 lab=vdd}
T {amplifier biases: two 0.6u/2u segments near the
MR ratio (0.85 to 1.12 uA), which is enough here} 2040 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MN1S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 1 {name=l213 lab=nb_buf}
C {lab_pin.sym} 2080 -400 0 0 {name=l214 lab=pdb}
C {lab_pin.sym} 2120 -370 0 1 {name=l215 lab=nb_buf_switch}
C {lab_pin.sym} 2120 -400 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -260 0 0 {name=MN11 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -290 0 1 {name=l217 lab=nb_buf_switch}
C {lab_pin.sym} 2080 -260 0 0 {name=l218 lab=nbias}
C {lab_pin.sym} 2120 -230 0 1 {name=l219 lab=nb_buf_1}
C {lab_pin.sym} 2120 -260 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -140 0 0 {name=MN12 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -170 0 1 {name=l221 lab=nb_buf_1}
C {lab_pin.sym} 2080 -140 0 0 {name=l222 lab=nbias}
C {lab_pin.sym} 2120 -110 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2120 -140 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -400 0 0 {name=MN2S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 -430 0 1 {name=l225 lab=nb_a1}
C {lab_pin.sym} 2330 -400 0 0 {name=l226 lab=pdb}
C {lab_pin.sym} 2370 -370 0 1 {name=l227 lab=nb_a1_switch}
C {lab_pin.sym} 2370 -400 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -260 0 0 {name=MN21 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 -290 0 1 {name=l229 lab=nb_a1_switch}
C {lab_pin.sym} 2330 -260 0 0 {name=l230 lab=nbias}
C {lab_pin.sym} 2370 -230 0 1 {name=l231 lab=nb_a1_1}
C {lab_pin.sym} 2370 -260 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -140 0 0 {name=MN22 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 -170 0 1 {name=l233 lab=nb_a1_1}
C {lab_pin.sym} 2330 -140 0 0 {name=l234 lab=nbias}
C {lab_pin.sym} 2370 -110 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 2370 -140 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -400 0 0 {name=MN3S l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 1 {name=l237 lab=nb_a2}
C {lab_pin.sym} 2580 -400 0 0 {name=l238 lab=pdb}
C {lab_pin.sym} 2620 -370 0 1 {name=l239 lab=nb_a2_switch}
C {lab_pin.sym} 2620 -400 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -260 0 0 {name=MN31 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -290 0 1 {name=l241 lab=nb_a2_switch}
C {lab_pin.sym} 2580 -260 0 0 {name=l242 lab=nbias}
C {lab_pin.sym} 2620 -230 0 1 {name=l243 lab=nb_a2_1}
C {lab_pin.sym} 2620 -260 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -140 0 0 {name=MN32 l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -170 0 1 {name=l245 lab=nb_a2_1}
C {lab_pin.sym} 2580 -140 0 0 {name=l246 lab=nbias}
C {lab_pin.sym} 2620 -110 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 2620 -140 0 1 {name=l248 lab=vss}
T {switches 0.3u/0.13u cut the outputs in power-down,
where the loads pull them to vdd} 2040 -60 0 0 0.2 0.2 {}
T {ladder replica: the active ladder looks like one core unit on vgl (irail here) and its feed switch
is one unit on vdd, so I_REF drops through them what ladder A's path drops at a trip} -1160 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -640 0 0 {name=MREP1 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -670 0 1 {name=l917 lab=ref_drain}
C {lab_pin.sym} -1120 -640 0 0 {name=l918 lab=irail}
C {lab_pin.sym} -1080 -610 0 1 {name=l919 lab=rep_mid}
C {lab_pin.sym} -1080 -640 0 1 {name=l920 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -540 0 0 {name=MREP2 l=4.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1080 -570 0 1 {name=l921 lab=rep_mid}
C {lab_pin.sym} -1120 -540 0 0 {name=l922 lab=pdb}
C {lab_pin.sym} -1080 -510 0 1 {name=l923 lab=ref_stack}
C {lab_pin.sym} -1080 -540 0 1 {name=l924 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -960 0 0 {name=MPR1 l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -990 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} 2830 -960 0 0 {name=l902 lab=rail_gate}
C {lab_pin.sym} 2870 -930 0 1 {name=l903 lab=irail_mid}
C {lab_pin.sym} 2870 -960 0 1 {name=l904 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -840 0 0 {name=MPR2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -870 0 1 {name=l905 lab=irail_mid}
C {lab_pin.sym} 2830 -840 0 0 {name=l906 lab=rail_gate}
C {lab_pin.sym} 2870 -810 0 1 {name=l907 lab=irail}
C {lab_pin.sym} 2870 -840 0 1 {name=l908 lab=vdd}
T {about 1.8 uA into the ladder gate rail, four times the diode below} 3000 -930 0 0 0.2 0.2 {}
T {The rail's mirror takes 0.5 uA from a copy of the sink on nbias, not from pbias. At a wake the replica
on vgl blocks I_REF until vgl is up, which holds pbias weak but drives nbias high, so this copy
charges the rail fast and settles to its share once I_REF flows} 3000 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -680 0 0 {name=MPRD1 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -710 0 1 {name=l925 lab=vdd}
C {lab_pin.sym} 2830 -680 0 0 {name=l926 lab=rail_gate}
C {lab_pin.sym} 2870 -650 0 1 {name=l927 lab=rail_diode_mid}
C {lab_pin.sym} 2870 -680 0 1 {name=l928 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 -560 0 0 {name=MPRD2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -590 0 1 {name=l929 lab=rail_diode_mid}
C {lab_pin.sym} 2830 -560 0 0 {name=l930 lab=rail_gate}
C {lab_pin.sym} 2870 -530 0 1 {name=l931 lab=rail_gate}
C {lab_pin.sym} 2870 -560 0 1 {name=l932 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -680 0 0 {name=MPRCLAMP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -710 0 1 {name=l933 lab=vdd}
C {lab_pin.sym} 3080 -680 0 0 {name=l934 lab=pdb}
C {lab_pin.sym} 3120 -650 0 1 {name=l935 lab=rail_gate}
C {lab_pin.sym} 3120 -680 0 1 {name=l936 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -420 0 0 {name=MRS1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -450 0 1 {name=l937 lab=rail_gate}
C {lab_pin.sym} 2830 -420 0 0 {name=l938 lab=nbias}
C {lab_pin.sym} 2870 -390 0 1 {name=l939 lab=rail_sink_1}
C {lab_pin.sym} 2870 -420 0 1 {name=l940 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -300 0 0 {name=MRS2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -330 0 1 {name=l941 lab=rail_sink_1}
C {lab_pin.sym} 2830 -300 0 0 {name=l942 lab=nbias}
C {lab_pin.sym} 2870 -270 0 1 {name=l943 lab=rail_sink_2}
C {lab_pin.sym} 2870 -300 0 1 {name=l944 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -180 0 0 {name=MRS3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -210 0 1 {name=l945 lab=rail_sink_2}
C {lab_pin.sym} 2830 -180 0 0 {name=l946 lab=nbias}
C {lab_pin.sym} 2870 -150 0 1 {name=l947 lab=rail_sink_3}
C {lab_pin.sym} 2870 -180 0 1 {name=l948 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 -60 0 0 {name=MRS4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 -90 0 1 {name=l949 lab=rail_sink_3}
C {lab_pin.sym} 2830 -60 0 0 {name=l950 lab=nbias}
C {lab_pin.sym} 2870 -30 0 1 {name=l951 lab=rail_sink_4}
C {lab_pin.sym} 2870 -60 0 1 {name=l952 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 60 0 0 {name=MRS5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 30 0 1 {name=l953 lab=rail_sink_4}
C {lab_pin.sym} 2830 60 0 0 {name=l954 lab=nbias}
C {lab_pin.sym} 2870 90 0 1 {name=l955 lab=rail_sink_5}
C {lab_pin.sym} 2870 60 0 1 {name=l956 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 180 0 0 {name=MRS6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 150 0 1 {name=l957 lab=rail_sink_5}
C {lab_pin.sym} 2830 180 0 0 {name=l958 lab=nbias}
C {lab_pin.sym} 2870 210 0 1 {name=l959 lab=vss}
C {lab_pin.sym} 2870 180 0 1 {name=l960 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -960 0 0 {name=MPO1 l=8u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -990 0 1 {name=l909 lab=vdd}
C {lab_pin.sym} 3080 -960 0 0 {name=l910 lab=pbias}
C {lab_pin.sym} 3120 -930 0 1 {name=l911 lab=ioff_mid}
C {lab_pin.sym} 3120 -960 0 1 {name=l912 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -840 0 0 {name=MPO2 l=1u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -870 0 1 {name=l913 lab=ioff_mid}
C {lab_pin.sym} 3080 -840 0 0 {name=l914 lab=pbias}
C {lab_pin.sym} 3120 -810 0 1 {name=l915 lab=ioff}
C {lab_pin.sym} 3120 -840 0 1 {name=l916 lab=vdd}
T {0.45u wide for about 0.26 uA into the hold-off timer} 3250 -930 0 0 0.2 0.2 {}
