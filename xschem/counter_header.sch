v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=PD}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=VDDC}
T {Counters' supply, cut in power-down} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPHEADER l=0.5u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=VDDC}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDDD}
T {L = 0.5 um: off leakage about 0.25 nA per um at fast, 85 C against 7 nA at 0.13 um, so 12 nA in all. 48 um: about 0.2 to 0.35 kOhm on, a few mV at the counters' average current} 80 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CDECAP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l5 lab=VDDC}
C {lab_pin.sym} 0 -370 0 1 {name=l6 lab=VSS}
T {2 pF: carries the clock edges' charge, so the header sees the average current. MIM leaks nothing in power-down} 40 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNDRAIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=VDDC}
C {lab_pin.sym} -20 -200 0 0 {name=l8 lab=PD}
C {lab_pin.sym} 20 -170 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=VSS}
T {drains the cut rail in power-down, so no counter output floats at mid-rail into the forcing gates. Short: a long NMOS leaks more here} 80 -220 0 0 0.2 0.2 {}
