v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 -540 0 0 {name=p17 lab=PD}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=TM_MEAS}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=GUO}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=GUD}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=GDO}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=GDD}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=SU}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=SD}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=CP_OUT}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=TEST}
C {iopin.sym} -400 -240 0 0 {name=p13 lab=DUMP}
C {opin.sym} -400 -210 0 0 {name=p14 lab=VBP_DIODE}
C {ipin.sym} -400 -180 0 0 {name=p15 lab=VBP}
C {opin.sym} -400 -150 0 0 {name=p16 lab=VBN}
T {Bias and replica} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R1 w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 0 -570 0 1 {name=l2 lab=VBN}
T {20 kOhm: IBIAS sits 0.2 V above VBN, the floor for Y at power-up} 40 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNBIAS l=4u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} -20 -400 0 0 {name=l4 lab=VBN}
C {lab_pin.sym} 20 -370 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l6 lab=VSS}
T {four 3.5/4 fingers take the 10 uA bias} 80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNREF l=4u w=31.5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=NR}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=VSS}
T {nine fingers: 20 uA for MPREF plus 2.5 uA for MPDIODE} 80 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNREFSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=PDB}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=NR}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VSS}
T {copy of MNDO, on outside power-down} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPREF l=3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=VBP}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=PR}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=VDDA}
T {copy of MPUP} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPREFSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=PR}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=VDDA}
T {copy of MPUO, on} 80 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPDIODE l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=VBP_DIODE}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=VBP_DIODE}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=VDDA}
T {one MPUP finger, 2.5 uA} 80 580 0 0 0.2 0.2 {}
T {VBP_DIODE is joined to VBP outside the cell, so that a testbench can open the bias loop at that wire.} -400 -90 0 0 0.2 0.2 {}
T {Hold Y at the sensed pin} 700 -700 0 0 0.2 0.2 {}
T {MPSENSE and MPLEVEL copy SENSE (CP_OUT, or TEST while TM_MEAS is high) to V1 through a gate, and MNSHIFT and MNHOLD put Y there.} 700 950 0 0 0.2 0.2 {}
T {The replica then sees the pumping drain voltage even while the follower carries a dumped 20 uA.} 700 980 0 0 0.2 0.2 {}
T {MNFLOOR keeps Y near 0.2 V while SENSE is lower, because a replica at 0 V carries no current} 700 1030 0 0 0.2 0.2 {}
T {and would leave VBP at VDDA with the loop filter discharged.} 700 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -600 0 0 {name=MNHOLD l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -630 0 1 {name=l27 lab=VBP_DIODE}
C {lab_pin.sym} 680 -600 0 0 {name=l28 lab=VCAS}
C {lab_pin.sym} 720 -570 0 1 {name=l29 lab=Y}
C {lab_pin.sym} 720 -600 0 1 {name=l30 lab=VSS}
T {same size and current as MNSHIFT, so Y equals V1} 780 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -400 0 0 {name=MNFLOOR l=4u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 1 {name=l31 lab=VBP_DIODE}
C {lab_pin.sym} 680 -400 0 0 {name=l32 lab=IBIAS}
C {lab_pin.sym} 720 -370 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 720 -400 0 1 {name=l34 lab=VSS}
T {bias finger: holds Y near 0.2 V at power-up, off above 0.3 V} 780 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPSHIFT l=3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 680 -200 0 0 {name=l36 lab=VBP}
C {lab_pin.sym} 720 -170 0 1 {name=l37 lab=VCAS}
C {lab_pin.sym} 720 -200 0 1 {name=l38 lab=VDDA}
T {one MPUP finger, 2.5 uA} 780 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNSHIFT l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l39 lab=VCAS}
C {lab_pin.sym} 680 0 0 0 {name=l40 lab=VCAS}
C {lab_pin.sym} 720 30 0 1 {name=l41 lab=V1}
C {lab_pin.sym} 720 0 0 1 {name=l42 lab=VSS}
T {copy of MNHOLD} 780 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MPLSRC l=3u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 680 200 0 0 {name=l44 lab=VBP}
C {lab_pin.sym} 720 230 0 1 {name=l45 lab=W}
C {lab_pin.sym} 720 200 0 1 {name=l46 lab=VDDA}
T {two MPUP fingers, 5 uA} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPSENSE l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l47 lab=W}
C {lab_pin.sym} 680 400 0 0 {name=l48 lab=SENSE}
C {lab_pin.sym} 720 430 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 720 400 0 1 {name=l50 lab=W}
T {weak inversion, own well: W stays below VDDA at 0.4 V} 780 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPLEVEL l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l51 lab=W}
C {lab_pin.sym} 680 600 0 0 {name=l52 lab=V1}
C {lab_pin.sym} 720 630 0 1 {name=l53 lab=V1}
C {lab_pin.sym} 720 600 0 1 {name=l54 lab=W}
T {copy of MPSENSE, so V1 equals SENSE} 780 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MNLSINK l=4u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l55 lab=V1}
C {lab_pin.sym} 680 800 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 720 830 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l58 lab=VSS}
T {two bias fingers, 5 uA} 780 780 0 0 0.2 0.2 {}
T {Source, sink and steering} 1400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MPUP l=3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 1380 -600 0 0 {name=l60 lab=VBP}
C {lab_pin.sym} 1420 -570 0 1 {name=l61 lab=SU}
C {lab_pin.sym} 1420 -600 0 1 {name=l62 lab=VDDA}
T {W/L 16, 144 um2: threshold sigma 0.2 mV} 1480 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPUO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l63 lab=SU}
C {lab_pin.sym} 1380 -400 0 0 {name=l64 lab=GUO}
C {lab_pin.sym} 1420 -370 0 1 {name=l65 lab=CP_OUT}
C {lab_pin.sym} 1420 -400 0 1 {name=l66 lab=VDDA}
T {short switch, saturated at 20 uA} 1480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPUD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l67 lab=SU}
C {lab_pin.sym} 1380 -200 0 0 {name=l68 lab=GUD}
C {lab_pin.sym} 1420 -170 0 1 {name=l69 lab=DUMP}
C {lab_pin.sym} 1420 -200 0 1 {name=l70 lab=VDDA}
T {copy of MPUO} 1480 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNDN l=4u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l71 lab=SD}
C {lab_pin.sym} 1380 0 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 1420 30 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l74 lab=VSS}
T {W/L 7, 112 um2: threshold sigma 0.37 mV} 1480 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNDO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l75 lab=CP_OUT}
C {lab_pin.sym} 1380 200 0 0 {name=l76 lab=GDO}
C {lab_pin.sym} 1420 230 0 1 {name=l77 lab=SD}
C {lab_pin.sym} 1420 200 0 1 {name=l78 lab=VSS}
T {short switch, 15 mV drop at typical} 1480 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNDD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l79 lab=DUMP}
C {lab_pin.sym} 1380 400 0 0 {name=l80 lab=GDD}
C {lab_pin.sym} 1420 430 0 1 {name=l81 lab=SD}
C {lab_pin.sym} 1420 400 0 1 {name=l82 lab=VSS}
T {copy of MNDO} 1480 380 0 0 0.2 0.2 {}
T {Wire loads} 2100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 -630 0 1 {name=l83 lab=CP_OUT}
C {lab_pin.sym} 2100 -570 0 1 {name=l84 lab=VSS}
T {estimate} 2140 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -450 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 -480 0 1 {name=l85 lab=DUMP}
C {lab_pin.sym} 2100 -420 0 1 {name=l86 lab=VSS}
T {estimate} 2140 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 -330 0 1 {name=l87 lab=VBP}
C {lab_pin.sym} 2100 -270 0 1 {name=l88 lab=VSS}
T {estimate} 2140 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -150 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 -180 0 1 {name=l89 lab=VBN}
C {lab_pin.sym} 2100 -120 0 1 {name=l90 lab=VSS}
T {estimate} 2140 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 -30 0 1 {name=l91 lab=SU}
C {lab_pin.sym} 2100 30 0 1 {name=l92 lab=VSS}
T {estimate} 2140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 150 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 120 0 1 {name=l93 lab=SD}
C {lab_pin.sym} 2100 180 0 1 {name=l94 lab=VSS}
T {estimate} 2140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 300 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 270 0 1 {name=l95 lab=VBP_DIODE}
C {lab_pin.sym} 2100 330 0 1 {name=l96 lab=VSS}
T {estimate} 2140 290 0 0 0.2 0.2 {}
T {Sense select} 2800 -700 0 0 0.2 0.2 {}
T {SENSE drives only the gate of MPSENSE, so a small NMOS passes 0 to 0.4 V exactly at DC.} 2800 950 0 0 0.2 0.2 {}
T {In test mode the replica then sees the drain voltage of the TEST legs, while CP_OUT stays on the loop filter.} 2800 980 0 0 0.2 0.2 {}
T {In normal operation GUARD sits on DUMP, so a TEST pin at VSS draws its leakage from the follower instead of CP_OUT.} 2800 1030 0 0 0.2 0.2 {}
T {measb also opens the CP_OUT side in power-down, where the follower is off, and the off devices in series limit the leak.} 2800 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -600 0 0 {name=MNSELOUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -630 0 1 {name=l97 lab=CP_OUT}
C {lab_pin.sym} 2780 -600 0 0 {name=l98 lab=measb}
C {lab_pin.sym} 2820 -570 0 1 {name=l99 lab=SENSE}
C {lab_pin.sym} 2820 -600 0 1 {name=l100 lab=VSS}
T {small: little load on CP_OUT} 2880 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -400 0 0 {name=MNSELTEST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 1 {name=l101 lab=GUARD}
C {lab_pin.sym} 2780 -400 0 0 {name=l102 lab=TM_MEAS}
C {lab_pin.sym} 2820 -370 0 1 {name=l103 lab=SENSE}
C {lab_pin.sym} 2820 -400 0 1 {name=l104 lab=VSS}
T {copy of MNSELOUT, sees only the follower offset while GUARD is on DUMP} 2880 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MPMEAS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 2780 -200 0 0 {name=l106 lab=TM_MEAS}
C {lab_pin.sym} 2820 -170 0 1 {name=l107 lab=measmid}
C {lab_pin.sym} 2820 -200 0 1 {name=l108 lab=VDDA}
T {static: small} 2880 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNMEAS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l109 lab=measb}
C {lab_pin.sym} 2780 0 0 0 {name=l110 lab=TM_MEAS}
C {lab_pin.sym} 2820 30 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l112 lab=VSS}
T {static: small} 2880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3400 -30 0 1 {name=l113 lab=SENSE}
C {lab_pin.sym} 3400 30 0 1 {name=l114 lab=VSS}
T {estimate} 3440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MNSELPAD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l115 lab=TEST}
C {lab_pin.sym} 2780 200 0 0 {name=l116 lab=TM_MEAS}
C {lab_pin.sym} 2820 230 0 1 {name=l117 lab=GUARD}
C {lab_pin.sym} 2820 200 0 1 {name=l118 lab=VSS}
T {copy of MNSELOUT} 2880 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNGUARD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l119 lab=DUMP}
C {lab_pin.sym} 2780 400 0 0 {name=l120 lab=measb}
C {lab_pin.sym} 2820 430 0 1 {name=l121 lab=GUARD}
C {lab_pin.sym} 2820 400 0 1 {name=l122 lab=VSS}
T {copy of MNSELOUT} 2880 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -400 0 0 {name=MPMEASPD l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -430 0 1 {name=l131 lab=measmid}
C {lab_pin.sym} 3380 -400 0 0 {name=l132 lab=PD}
C {lab_pin.sym} 3420 -370 0 1 {name=l133 lab=measb}
C {lab_pin.sym} 3420 -400 0 1 {name=l134 lab=VDDA}
T {static: long, off in power-down} 3480 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -200 0 0 {name=MNMEASPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 1 {name=l135 lab=measb}
C {lab_pin.sym} 3380 -200 0 0 {name=l136 lab=PD}
C {lab_pin.sym} 3420 -170 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 3420 -200 0 1 {name=l138 lab=VSS}
T {copy of MNMEAS} 3480 -220 0 0 0.2 0.2 {}
T {Power-down} 4200 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -600 0 0 {name=MPPDINV l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -630 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 4180 -600 0 0 {name=l140 lab=PD}
C {lab_pin.sym} 4220 -570 0 1 {name=l141 lab=PDB}
C {lab_pin.sym} 4220 -600 0 1 {name=l142 lab=VDDA}
T {static: long, off in power-down} 4280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -400 0 0 {name=MNPDINV l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -430 0 1 {name=l143 lab=PDB}
C {lab_pin.sym} 4180 -400 0 0 {name=l144 lab=PD}
C {lab_pin.sym} 4220 -370 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 4220 -400 0 1 {name=l146 lab=VSS}
T {static: small} 4280 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -200 0 0 {name=MNPDBIAS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -230 0 1 {name=l147 lab=IBIAS}
C {lab_pin.sym} 4180 -200 0 0 {name=l148 lab=PD}
C {lab_pin.sym} 4220 -170 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 4220 -200 0 1 {name=l150 lab=VSS}
T {sinks the 10 uA bias, IBIAS about 10 mV} 4280 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MNPDVBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l151 lab=VBN}
C {lab_pin.sym} 4180 0 0 0 {name=l152 lab=PD}
C {lab_pin.sym} 4220 30 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 4220 0 0 1 {name=l154 lab=VSS}
T {holds the sinks and MNLSINK off} 4280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 200 0 0 {name=MPPDVBP l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 170 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 4180 200 0 0 {name=l156 lab=PDB}
C {lab_pin.sym} 4220 230 0 1 {name=l157 lab=VBP_DIODE}
C {lab_pin.sym} 4220 200 0 1 {name=l158 lab=VDDA}
T {holds the sources, MPSHIFT and the follower tail off} 4280 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 400 0 0 {name=MNPDSU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 370 0 1 {name=l159 lab=SU}
C {lab_pin.sym} 4180 400 0 0 {name=l160 lab=PD}
C {lab_pin.sym} 4220 430 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 4220 400 0 1 {name=l162 lab=VSS}
T {smallest: SU swings at every compare} 4280 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 600 0 0 {name=MPPDSD l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 570 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 4180 600 0 0 {name=l164 lab=PDB}
C {lab_pin.sym} 4220 630 0 1 {name=l165 lab=SD}
C {lab_pin.sym} 4220 600 0 1 {name=l166 lab=VDDA}
T {narrow: SD swings at every compare} 4280 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 800 0 0 {name=MPPDGUARD l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 770 0 1 {name=l167 lab=VDDA}
C {lab_pin.sym} 4180 800 0 0 {name=l168 lab=PDB}
C {lab_pin.sym} 4220 830 0 1 {name=l169 lab=GUARD}
C {lab_pin.sym} 4220 800 0 1 {name=l170 lab=VDDA}
T {holds GUARD at VDDA, so the leak through MNSELTEST lifts SENSE and MNSELOUT sees a negative gate-source voltage} 4280 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -600 0 0 {name=MNPDDUMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -630 0 1 {name=l171 lab=DUMP}
C {lab_pin.sym} 4780 -600 0 0 {name=l172 lab=PD}
C {lab_pin.sym} 4820 -570 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 4820 -600 0 1 {name=l174 lab=VSS}
T {holds DUMP at VSS while the follower is off} 4880 -620 0 0 0.2 0.2 {}
T {PD holds every bias off and sinks the IBIAS current. SU is held at VSS and SD at VDDA, so MPUO and MNDO} 4200 950 0 0 0.2 0.2 {}
T {stay reverse-biased against CP_OUT.} 4200 980 0 0 0.2 0.2 {}
T {With the follower off, a floating DUMP decays for tens of microseconds, and the follower's input pair couples} 4200 1030 0 0 0.2 0.2 {}
T {that fall into CP_OUT. MNPDDUMP pulls DUMP to VSS at once instead.} 4200 1060 0 0 0.2 0.2 {}
T {An NMOS leaks least at L = 0.13 um and a PMOS at a long channel, so the power-down devices use those lengths.} 4200 1110 0 0 0.2 0.2 {}
