v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler: divide-by-4/5 dynamic ring, modulus stage 2, tap n4} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -360 -400 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -360 -360 0 0 {name=p1 lab=VSS}
C {ipin.sym} -360 -320 0 0 {name=p2 lab=CK}
C {ipin.sym} -360 -280 0 0 {name=p3 lab=DIV5}
C {opin.sym} -360 -240 0 0 {name=p4 lab=PO}
C {ipin.sym} -360 -200 0 0 {name=p5 lab=PD}
T {stage 0} -40 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MH0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 20 -210 0 1 {name=l2 lab=h0}
C {lab_pin.sym} -20 -240 0 0 {name=l3 lab=CK}
C {lab_pin.sym} 20 -240 0 1 {name=l4 lab=VDDA}
T {header, small, stage 0 is off the ripple} 90 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=h0}
C {lab_pin.sym} 20 -90 0 1 {name=l6 lab=n0}
C {lab_pin.sym} -20 -120 0 0 {name=l7 lab=n4}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDDA}
T {small, n0 has a whole low phase to rise} 90 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=n0}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=f0}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=n4}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {small, n0 has a whole high phase to fall} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MF0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l13 lab=f0}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 120 0 0 {name=l15 lab=CK}
C {lab_pin.sym} 20 120 0 1 {name=l16 lab=VSS}
T {footer, small} 90 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 40 260 0 0 {name=CW0 model=cparasitic C=1.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 40 230 0 1 {name=l17 lab=n0}
C {lab_pin.sym} 40 290 0 1 {name=l18 lab=VSS}
T {wire estimate} 60 300 0 0 0.2 0.2 {}
T {stage 1} 520 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -240 0 0 {name=MH1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -270 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 580 -210 0 1 {name=l20 lab=h1}
C {lab_pin.sym} 540 -240 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 580 -240 0 1 {name=l22 lab=VDDA}
T {header, small} 650 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -120 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 1 {name=l23 lab=h1}
C {lab_pin.sym} 580 -90 0 1 {name=l24 lab=n1}
C {lab_pin.sym} 540 -120 0 0 {name=l25 lab=n0}
C {lab_pin.sym} 580 -120 0 1 {name=l26 lab=VDDA}
T {small, light load on n0} 650 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MN1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l27 lab=n1}
C {lab_pin.sym} 580 30 0 1 {name=l28 lab=f1}
C {lab_pin.sym} 540 0 0 0 {name=l29 lab=n0}
C {lab_pin.sym} 580 0 0 1 {name=l30 lab=VSS}
T {ripple step 1, n1 falls} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 0 {name=MF1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l31 lab=f1}
C {lab_pin.sym} 580 150 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 540 120 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 580 120 0 1 {name=l34 lab=VSS}
T {footer as wide as MN1} 650 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 260 0 0 {name=CW1 model=cparasitic C=1.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 230 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 600 290 0 1 {name=l36 lab=VSS}
T {wire estimate} 620 300 0 0 0.2 0.2 {}
T {stage 2} 1080 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -240 0 0 {name=MH2 l=0.13u w=1.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -270 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1140 -210 0 1 {name=l38 lab=h2}
C {lab_pin.sym} 1100 -240 0 0 {name=l39 lab=CK}
C {lab_pin.sym} 1140 -240 0 1 {name=l40 lab=VDDA}
T {header as wide as MS, h2 on the inner diffusion} 1210 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=MP2 l=0.13u w=1.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -150 0 1 {name=l41 lab=n2}
C {lab_pin.sym} 1140 -90 0 1 {name=l42 lab=h2}
C {lab_pin.sym} 1100 -120 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 1140 -120 0 1 {name=l44 lab=VDDA}
T {ripple step 2, n2 rises. h2 sits on the inner diffusion to keep its charge small against n2} 1210 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 1140 30 0 1 {name=l46 lab=f2}
C {lab_pin.sym} 1100 0 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 1140 0 0 1 {name=l48 lab=VSS}
T {holds n2 while n1 falls in divide-by-5} 1210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 120 0 0 {name=MF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 90 0 1 {name=l49 lab=f2}
C {lab_pin.sym} 1140 150 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1100 120 0 0 {name=l51 lab=CK}
C {lab_pin.sym} 1140 120 0 1 {name=l52 lab=VSS}
T {footer, clears the kickback on n2 early in the high phase} 1210 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 260 0 0 {name=CW2 model=cparasitic C=1.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1160 230 0 1 {name=l53 lab=n2}
C {lab_pin.sym} 1160 290 0 1 {name=l54 lab=VSS}
T {wire estimate} 1180 300 0 0 0.2 0.2 {}
T {stage 3} 1640 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -240 0 0 {name=MH3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -270 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 1700 -210 0 1 {name=l56 lab=h3}
C {lab_pin.sym} 1660 -240 0 0 {name=l57 lab=CK}
C {lab_pin.sym} 1700 -240 0 1 {name=l58 lab=VDDA}
T {header, small} 1770 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -120 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -150 0 1 {name=l59 lab=h3}
C {lab_pin.sym} 1700 -90 0 1 {name=l60 lab=n3}
C {lab_pin.sym} 1660 -120 0 0 {name=l61 lab=n2}
C {lab_pin.sym} 1700 -120 0 1 {name=l62 lab=VDDA}
T {small, light load on n2} 1770 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MN3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l63 lab=n3}
C {lab_pin.sym} 1700 30 0 1 {name=l64 lab=f3}
C {lab_pin.sym} 1660 0 0 0 {name=l65 lab=n2}
C {lab_pin.sym} 1700 0 0 1 {name=l66 lab=VSS}
T {ripple step 3, n3 falls to 10% of VDDA} 1770 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 0 {name=MF3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 90 0 1 {name=l67 lab=f3}
C {lab_pin.sym} 1700 150 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1660 120 0 0 {name=l69 lab=CK}
C {lab_pin.sym} 1700 120 0 1 {name=l70 lab=VSS}
T {footer as wide as MN3} 1770 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 260 0 0 {name=CW3 model=cparasitic C=1.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1720 230 0 1 {name=l71 lab=n3}
C {lab_pin.sym} 1720 290 0 1 {name=l72 lab=VSS}
T {wire estimate} 1740 300 0 0 0.2 0.2 {}
T {stage 4} 2200 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -240 0 0 {name=MH4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -270 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2260 -210 0 1 {name=l74 lab=h4}
C {lab_pin.sym} 2220 -240 0 0 {name=l75 lab=CK}
C {lab_pin.sym} 2260 -240 0 1 {name=l76 lab=VDDA}
T {header, small} 2330 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -120 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -150 0 1 {name=l77 lab=h4}
C {lab_pin.sym} 2260 -90 0 1 {name=l78 lab=n4}
C {lab_pin.sym} 2220 -120 0 0 {name=l79 lab=n3}
C {lab_pin.sym} 2260 -120 0 1 {name=l80 lab=VDDA}
T {small, light load on n3} 2330 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l81 lab=n4}
C {lab_pin.sym} 2260 30 0 1 {name=l82 lab=f4}
C {lab_pin.sym} 2220 0 0 0 {name=l83 lab=n3}
C {lab_pin.sym} 2260 0 0 1 {name=l84 lab=VSS}
T {small, light load on n3} 2330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 120 0 0 {name=MF4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 90 0 1 {name=l85 lab=f4}
C {lab_pin.sym} 2260 150 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 2220 120 0 0 {name=l87 lab=CK}
C {lab_pin.sym} 2260 120 0 1 {name=l88 lab=VSS}
T {footer, small} 2330 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2280 260 0 0 {name=CW4 model=cparasitic C=2.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 2280 230 0 1 {name=l89 lab=n4}
C {lab_pin.sym} 2280 290 0 1 {name=l90 lab=VSS}
T {wire estimate, n4 closes the ring} 2300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -420 0 0 {name=MS l=0.13u w=1.3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -450 0 1 {name=l91 lab=VDDA}
C {lab_pin.sym} 1140 -390 0 1 {name=l92 lab=h2}
C {lab_pin.sym} 1100 -420 0 0 {name=l93 lab=DIV5}
C {lab_pin.sym} 1140 -420 0 1 {name=l94 lab=VDDA}
T {modulus switch across MH2 and sized like it, ripple step 2 in divide-by-4} 1210 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 -240 0 0 {name=CWH model=cparasitic C=0.5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1400 -270 0 1 {name=l95 lab=h2}
C {lab_pin.sym} 1400 -210 0 1 {name=l96 lab=VSS}
T {wire estimate} 1420 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 420 0 0 {name=MKS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 390 0 1 {name=l119 lab=n2}
C {lab_pin.sym} 1140 450 0 1 {name=l120 lab=k2}
C {lab_pin.sym} 1100 420 0 0 {name=l121 lab=DIV5}
C {lab_pin.sym} 1140 420 0 1 {name=l122 lab=VSS}
T {keeper select, on in divide-by-5 only. Drain on n2, so divide-by-4 sees one small junction} 1210 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 540 0 0 {name=MK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 510 0 1 {name=l123 lab=k2}
C {lab_pin.sym} 1140 570 0 1 {name=l124 lab=f3}
C {lab_pin.sym} 1100 540 0 0 {name=l125 lab=n3}
C {lab_pin.sym} 1140 540 0 1 {name=l126 lab=VSS}
T {keeper, minimum contacted width. Holds n2 low while n3 is high and CK is high (f3 grounded), so h2's charge
can't lift n2 in the decision half period. Off while CK is low, so it never fights the n2 rise} 1210 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -120 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -150 0 1 {name=l97 lab=po_h}
C {lab_pin.sym} 2920 -90 0 1 {name=l98 lab=po_b}
C {lab_pin.sym} 2880 -120 0 0 {name=l99 lab=n4}
C {lab_pin.sym} 2920 -120 0 1 {name=l100 lab=VDDA}
T {near minimum, light load on n4} 2990 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MBN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l101 lab=po_b}
C {lab_pin.sym} 2920 30 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 2880 0 0 0 {name=l103 lab=n4}
C {lab_pin.sym} 2920 0 0 1 {name=l104 lab=VSS}
T {near minimum} 2990 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -240 0 0 {name=MBPPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -270 0 1 {name=l127 lab=VDDA}
C {lab_pin.sym} 2920 -210 0 1 {name=l128 lab=po_h}
C {lab_pin.sym} 2880 -240 0 0 {name=l129 lab=PD}
C {lab_pin.sym} 2920 -240 0 1 {name=l130 lab=VDDA}
T {power-down cut on the VDDA side, twice MBP1 so that po_b rises about as fast as before} 2990 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 120 0 0 {name=MBNPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 90 0 1 {name=l131 lab=po_b}
C {lab_pin.sym} 2920 150 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 2880 120 0 0 {name=l133 lab=PD}
C {lab_pin.sym} 2920 120 0 1 {name=l134 lab=VSS}
T {minimum, holds po_b low and PO high in power-down while n4 floats} 2990 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -120 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -150 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 3320 -90 0 1 {name=l106 lab=PO}
C {lab_pin.sym} 3280 -120 0 0 {name=l107 lab=po_b}
C {lab_pin.sym} 3320 -120 0 1 {name=l108 lab=VDDA}
T {drives the PO wire and the kit buffer} 3390 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 0 0 0 {name=MBN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l109 lab=PO}
C {lab_pin.sym} 3320 30 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 3280 0 0 0 {name=l111 lab=po_b}
C {lab_pin.sym} 3320 0 0 1 {name=l112 lab=VSS}
T {drives the PO wire and the kit buffer} 3390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 260 0 0 {name=CWPO model=cparasitic C=2f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 3600 230 0 1 {name=l113 lab=PO}
C {lab_pin.sym} 3600 290 0 1 {name=l114 lab=VSS}
T {wire estimate to the cell edge} 3620 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 260 0 0 {name=CWCK model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -200 230 0 1 {name=l115 lab=CK}
C {lab_pin.sym} -200 290 0 1 {name=l116 lab=VSS}
T {wire estimate, ten clocked gates} -180 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 260 0 0 {name=CWD model=cparasitic C=1f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} -100 230 0 1 {name=l117 lab=DIV5}
C {lab_pin.sym} -100 290 0 1 {name=l118 lab=VSS}
T {wire estimate} -80 300 0 0 0.2 0.2 {}
