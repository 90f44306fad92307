v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPTAIL l=3u w=72u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDDA}
T {twelve MPUP fingers, 30 uA: settles a compare within 10 ns and leaves the most headroom} 80 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPINP l=0.25u w=52u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -370 0 1 {name=l7 lab=MIR}
C {lab_pin.sym} 20 -400 0 1 {name=l8 lab=TAIL}
T {W/L 208 in 13 um2: 0.6 mV sigma in weak inversion, own well. A small gate keeps CP_OUT off the moving TAIL} 80 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPINN l=0.25u w=52u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=TAIL}
T {copy of MPINP} 80 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNMIR l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=MIR}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=MIR}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
T {16 um2 for 1 mV sigma, mirror pole 110 to 150 MHz} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNOUT l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=MIR}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {copy of MNMIR} 80 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CCOMP model=cap_cmim w=51.0e-6 l=51.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 0 430 0 1 {name=l22 lab=VSS}
T {4 pF on DUMP, unity gain 10 to 19 MHz: DUMP sags half as far in a short UP pulse, so SD takes less from CP_OUT when DN turns on} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 -630 0 1 {name=l23 lab=OUT}
C {lab_pin.sym} 700 -570 0 1 {name=l24 lab=VSS}
T {estimate} 740 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -450 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 -480 0 1 {name=l25 lab=MIR}
C {lab_pin.sym} 700 -420 0 1 {name=l26 lab=VSS}
T {estimate} 740 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 -330 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 700 -270 0 1 {name=l28 lab=VSS}
T {estimate} 740 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 -150 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 -180 0 1 {name=l29 lab=INP}
C {lab_pin.sym} 700 -120 0 1 {name=l30 lab=VSS}
T {estimate} 740 -160 0 0 0.2 0.2 {}
