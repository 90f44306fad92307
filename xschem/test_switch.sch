v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test switches} -300 -480 0 0 0.5 0.5 {}
T {GUO and GUD drive PMOS switches (low conducts). GDO and GDD drive NMOS switches (high conducts).} 100 -400 0 0 0.2 0.2 {}
T {TM_MEAS high holds GUO high and GDO low, and the TEST legs carry the currents instead.} 100 -370 0 0 0.2 0.2 {}
T {PD high holds GUD high and GDD low. The PFD then holds UP and DN low, which turns GUO, GDO and both TEST legs off.} 100 -340 0 0 0.2 0.2 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p3 lab=TM_MEAS}
C {ipin.sym} -200 -360 0 0 {name=p15 lab=PD}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=UP}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=UPB}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=DN}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=DNB}
C {iopin.sym} -300 -260 0 0 {name=p8 lab=SU}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=SD}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=TEST}
C {opin.sym} -300 -200 0 0 {name=p11 lab=GUO}
C {opin.sym} -300 -180 0 0 {name=p12 lab=GUD}
C {opin.sym} -300 -160 0 0 {name=p13 lab=GDO}
C {opin.sym} -300 -140 0 0 {name=p14 lab=GDD}
T {Mode decode} -300 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MMIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TM_MEAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=measb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {static: small} -60 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MMIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=measb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TM_MEAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {static: small} 240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CMEAS model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=TM_MEAS}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=VSS}
T {wire estimate} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CMEASB model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 -30 0 1 {name=l11 lab=measb}
C {lab_pin.sym} 900 30 0 1 {name=l12 lab=VSS}
T {wire estimate} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPDIP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l172 lab=PD}
C {lab_pin.sym} 1220 30 0 1 {name=l173 lab=pdb}
C {lab_pin.sym} 1220 0 0 1 {name=l174 lab=VDDA}
T {long: low leakage, off in power-down} 1140 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MPDIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l175 lab=pdb}
C {lab_pin.sym} 1480 0 0 0 {name=l176 lab=PD}
C {lab_pin.sym} 1520 30 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l178 lab=VSS}
T {static: small} 1440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CPD model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1800 -30 0 1 {name=l179 lab=PD}
C {lab_pin.sym} 1800 30 0 1 {name=l180 lab=VSS}
T {wire estimate} 1740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CPDB model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2100 -30 0 1 {name=l181 lab=pdb}
C {lab_pin.sym} 2100 30 0 1 {name=l182 lab=VSS}
T {wire estimate} 2040 50 0 0 0.15 0.15 {}
T {UP steering drives} -300 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MGUOPA l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=UP}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=GUO}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=VDDA}
T {balanced rise and fall} -60 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MGUOPB l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} 280 260 0 0 {name=l18 lab=measb}
C {lab_pin.sym} 320 290 0 1 {name=l19 lab=GUO}
C {lab_pin.sym} 320 260 0 1 {name=l20 lab=VDDA}
T {balanced rise and fall} 240 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MGUONA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l21 lab=GUO}
C {lab_pin.sym} 580 260 0 0 {name=l22 lab=UP}
C {lab_pin.sym} 620 290 0 1 {name=l23 lab=guo_n}
C {lab_pin.sym} 620 260 0 1 {name=l24 lab=VSS}
T {balanced rise and fall} 540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MGUONB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l25 lab=guo_n}
C {lab_pin.sym} 880 260 0 0 {name=l26 lab=measb}
C {lab_pin.sym} 920 290 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l28 lab=VSS}
T {balanced rise and fall} 840 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MGUDPA l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=UPB}
C {lab_pin.sym} 1220 290 0 1 {name=l31 lab=GUD}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=VDDA}
T {copy of GUO gate, B on PD's inverse} 1140 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=MGUDPB l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1480 260 0 0 {name=l34 lab=pdb}
C {lab_pin.sym} 1520 290 0 1 {name=l35 lab=GUD}
C {lab_pin.sym} 1520 260 0 1 {name=l36 lab=VDDA}
T {copy of GUO gate, B on PD's inverse} 1440 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MGUDNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l37 lab=GUD}
C {lab_pin.sym} 1780 260 0 0 {name=l38 lab=UPB}
C {lab_pin.sym} 1820 290 0 1 {name=l39 lab=gud_n}
C {lab_pin.sym} 1820 260 0 1 {name=l40 lab=VSS}
T {copy of GUO gate, B on PD's inverse} 1740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MGUDNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l41 lab=gud_n}
C {lab_pin.sym} 2080 260 0 0 {name=l42 lab=pdb}
C {lab_pin.sym} 2120 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2120 260 0 1 {name=l44 lab=VSS}
T {copy of GUO gate, B on PD's inverse} 2040 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 260 0 0 {name=CGUO model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2400 230 0 1 {name=l45 lab=GUO}
C {lab_pin.sym} 2400 290 0 1 {name=l46 lab=VSS}
T {wire estimate} 2340 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 260 0 0 {name=CGUD model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2700 230 0 1 {name=l47 lab=GUD}
C {lab_pin.sym} 2700 290 0 1 {name=l48 lab=VSS}
T {wire estimate} 2640 310 0 0 0.15 0.15 {}
T {DN steering drives} -300 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MGDOPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=gdo_p}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=DNB}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=GDO}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDDA}
T {wide PMOS stack: balanced edges} -60 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 520 0 0 {name=MGDOPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=TM_MEAS}
C {lab_pin.sym} 320 550 0 1 {name=l55 lab=gdo_p}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=VDDA}
T {wide PMOS stack: balanced edges} 240 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 520 0 0 {name=MGDONA l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=GDO}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=DNB}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=VSS}
T {wide PMOS stack: balanced edges} 540 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MGDONB l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=GDO}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=TM_MEAS}
C {lab_pin.sym} 920 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l64 lab=VSS}
T {wide PMOS stack: balanced edges} 840 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MGDDPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=gdd_p}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=DN}
C {lab_pin.sym} 1220 550 0 1 {name=l67 lab=GDD}
C {lab_pin.sym} 1220 520 0 1 {name=l68 lab=VDDA}
T {copy of GDO gate, B on PD} 1140 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=MGDDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=PD}
C {lab_pin.sym} 1520 550 0 1 {name=l71 lab=gdd_p}
C {lab_pin.sym} 1520 520 0 1 {name=l72 lab=VDDA}
T {copy of GDO gate, B on PD} 1440 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MGDDNA l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l73 lab=GDD}
C {lab_pin.sym} 1780 520 0 0 {name=l74 lab=DN}
C {lab_pin.sym} 1820 550 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1820 520 0 1 {name=l76 lab=VSS}
T {copy of GDO gate, B on PD} 1740 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MGDDNB l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l77 lab=GDD}
C {lab_pin.sym} 2080 520 0 0 {name=l78 lab=PD}
C {lab_pin.sym} 2120 550 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=l80 lab=VSS}
T {copy of GDO gate, B on PD} 2040 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 520 0 0 {name=CGDO model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2400 490 0 1 {name=l81 lab=GDO}
C {lab_pin.sym} 2400 550 0 1 {name=l82 lab=VSS}
T {wire estimate} 2340 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2700 520 0 0 {name=CGDD model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2700 490 0 1 {name=l83 lab=GDD}
C {lab_pin.sym} 2700 550 0 1 {name=l84 lab=VSS}
T {wire estimate} 2640 570 0 0 0.15 0.15 {}
T {TEST leg drives and load dummies} -300 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MTUPA l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} -20 780 0 0 {name=l86 lab=UP}
C {lab_pin.sym} 20 810 0 1 {name=l87 lab=tu}
C {lab_pin.sym} 20 780 0 1 {name=l88 lab=VDDA}
T {same load as GUO gate} -60 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MTUPB l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 280 780 0 0 {name=l90 lab=TM_MEAS}
C {lab_pin.sym} 320 810 0 1 {name=l91 lab=tu}
C {lab_pin.sym} 320 780 0 1 {name=l92 lab=VDDA}
T {same load as GUO gate} 240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MTUNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l93 lab=tu}
C {lab_pin.sym} 580 780 0 0 {name=l94 lab=UP}
C {lab_pin.sym} 620 810 0 1 {name=l95 lab=tu_n}
C {lab_pin.sym} 620 780 0 1 {name=l96 lab=VSS}
T {same load as GUO gate} 540 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=MTUNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l97 lab=tu_n}
C {lab_pin.sym} 880 780 0 0 {name=l98 lab=TM_MEAS}
C {lab_pin.sym} 920 810 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 920 780 0 1 {name=l100 lab=VSS}
T {same load as GUO gate} 840 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MSPUPA l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} 1180 780 0 0 {name=l102 lab=UPB}
C {lab_pin.sym} 1220 810 0 1 {name=l103 lab=spare_u}
C {lab_pin.sym} 1220 780 0 1 {name=l104 lab=VDDA}
T {balances UPB load} 1140 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MSPUPB l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 1480 780 0 0 {name=l106 lab=TM_MEAS}
C {lab_pin.sym} 1520 810 0 1 {name=l107 lab=spare_u}
C {lab_pin.sym} 1520 780 0 1 {name=l108 lab=VDDA}
T {balances UPB load} 1440 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MSPUNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l109 lab=spare_u}
C {lab_pin.sym} 1780 780 0 0 {name=l110 lab=UPB}
C {lab_pin.sym} 1820 810 0 1 {name=l111 lab=spu_n}
C {lab_pin.sym} 1820 780 0 1 {name=l112 lab=VSS}
T {balances UPB load} 1740 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MSPUNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l113 lab=spu_n}
C {lab_pin.sym} 2080 780 0 0 {name=l114 lab=TM_MEAS}
C {lab_pin.sym} 2120 810 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=l116 lab=VSS}
T {balances UPB load} 2040 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 780 0 0 {name=MTDPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 750 0 1 {name=l117 lab=td_p}
C {lab_pin.sym} 2380 780 0 0 {name=l118 lab=DNB}
C {lab_pin.sym} 2420 810 0 1 {name=l119 lab=td}
C {lab_pin.sym} 2420 780 0 1 {name=l120 lab=VDDA}
T {same load as GDO gate} 2340 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 780 0 0 {name=MTDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 750 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 2680 780 0 0 {name=l122 lab=measb}
C {lab_pin.sym} 2720 810 0 1 {name=l123 lab=td_p}
C {lab_pin.sym} 2720 780 0 1 {name=l124 lab=VDDA}
T {same load as GDO gate} 2640 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 780 0 0 {name=MTDNA l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 750 0 1 {name=l125 lab=td}
C {lab_pin.sym} 2980 780 0 0 {name=l126 lab=DNB}
C {lab_pin.sym} 3020 810 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3020 780 0 1 {name=l128 lab=VSS}
T {same load as GDO gate} 2940 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 780 0 0 {name=MTDNB l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 750 0 1 {name=l129 lab=td}
C {lab_pin.sym} 3280 780 0 0 {name=l130 lab=measb}
C {lab_pin.sym} 3320 810 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 3320 780 0 1 {name=l132 lab=VSS}
T {same load as GDO gate} 3240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 780 0 0 {name=MSPDPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 750 0 1 {name=l133 lab=spd_p}
C {lab_pin.sym} 3580 780 0 0 {name=l134 lab=DN}
C {lab_pin.sym} 3620 810 0 1 {name=l135 lab=spare_d}
C {lab_pin.sym} 3620 780 0 1 {name=l136 lab=VDDA}
T {balances DN load} 3540 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 780 0 0 {name=MSPDPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 750 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 3880 780 0 0 {name=l138 lab=measb}
C {lab_pin.sym} 3920 810 0 1 {name=l139 lab=spd_p}
C {lab_pin.sym} 3920 780 0 1 {name=l140 lab=VDDA}
T {balances DN load} 3840 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 780 0 0 {name=MSPDNA l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 750 0 1 {name=l141 lab=spare_d}
C {lab_pin.sym} 4180 780 0 0 {name=l142 lab=DN}
C {lab_pin.sym} 4220 810 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 4220 780 0 1 {name=l144 lab=VSS}
T {balances DN load} 4140 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 780 0 0 {name=MSPDNB l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 750 0 1 {name=l145 lab=spare_d}
C {lab_pin.sym} 4480 780 0 0 {name=l146 lab=measb}
C {lab_pin.sym} 4520 810 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 4520 780 0 1 {name=l148 lab=VSS}
T {balances DN load} 4440 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 4800 780 0 0 {name=CTU model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 4800 750 0 1 {name=l149 lab=tu}
C {lab_pin.sym} 4800 810 0 1 {name=l150 lab=VSS}
T {wire estimate} 4740 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5100 780 0 0 {name=CTD model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 5100 750 0 1 {name=l151 lab=td}
C {lab_pin.sym} 5100 810 0 1 {name=l152 lab=VSS}
T {wire estimate} 5040 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5400 780 0 0 {name=CSPU model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 5400 750 0 1 {name=l153 lab=spare_u}
C {lab_pin.sym} 5400 810 0 1 {name=l154 lab=VSS}
T {wire estimate} 5340 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5700 780 0 0 {name=CSPD model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 5700 750 0 1 {name=l155 lab=spare_d}
C {lab_pin.sym} 5700 810 0 1 {name=l156 lab=VSS}
T {wire estimate} 5640 830 0 0 0.15 0.15 {}
T {TEST legs} -300 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MTESTU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l157 lab=SU}
C {lab_pin.sym} -20 1040 0 0 {name=l158 lab=tu}
C {lab_pin.sym} 20 1070 0 1 {name=l159 lab=TEST}
C {lab_pin.sym} 20 1040 0 1 {name=l160 lab=VDDA}
T {same as pump OUT switch} -60 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=MTESTD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l161 lab=TEST}
C {lab_pin.sym} 280 1040 0 0 {name=l162 lab=td}
C {lab_pin.sym} 320 1070 0 1 {name=l163 lab=SD}
C {lab_pin.sym} 320 1040 0 1 {name=l164 lab=VSS}
T {same as pump OUT switch} 240 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 1040 0 0 {name=CTEST model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 1010 0 1 {name=l165 lab=TEST}
C {lab_pin.sym} 600 1070 0 1 {name=l166 lab=VSS}
T {wire estimate} 540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 1040 0 0 {name=CSU model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 900 1010 0 1 {name=l167 lab=SU}
C {lab_pin.sym} 900 1070 0 1 {name=l168 lab=VSS}
T {wire estimate} 840 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1040 0 0 {name=CSD model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1200 1010 0 1 {name=l169 lab=SD}
C {lab_pin.sym} 1200 1070 0 1 {name=l170 lab=VSS}
T {wire estimate} 1140 1090 0 0 0.15 0.15 {}
