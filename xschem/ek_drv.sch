v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ek_drv: tri-state antiphase injection driver, rail to rail (swing VDD = k VSET)} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 40 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p1 lab=VSS}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=EN}
C {ipin.sym} 40 -140 0 0 {name=p3 lab=RINJ}
C {iopin.sym} 40 -120 0 0 {name=p4 lab=XI}
C {iopin.sym} 40 -100 0 0 {name=p5 lab=XO}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 70 0 0 {name=MIEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 40 0 1 {name=l0 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 70 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 70 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {MIEn: EN inverter} 240 115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 70 0 0 {name=MIEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 40 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 70 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 100 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 70 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {MIEp: EN inverter} 560 115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 70 0 0 {name=MIAn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 40 0 1 {name=l8 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 920 70 0 0 {name=l9 sig_type=std_logic lab=RINJ}
C {lab_pin.sym} 960 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 70 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {MIAn: input inverter: 3 fF on the ring} 880 115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 70 0 0 {name=MIAp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 40 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 70 0 0 {name=l13 sig_type=std_logic lab=RINJ}
C {lab_pin.sym} 1280 100 0 1 {name=l14 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1280 70 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {MIAp: input inverter} 1200 115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 70 0 0 {name=MIBn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 40 0 1 {name=l16 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 1560 70 0 0 {name=l17 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1600 100 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 70 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MIBn: drives the XO side's gates, 40 fF} 1520 115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 70 0 0 {name=MIBp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 40 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 70 0 0 {name=l21 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1920 100 0 1 {name=l22 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 1920 70 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {MIBp: second inverter} 1840 115 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 330 0 0 {name=MAOp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 330 0 0 {name=l25 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 320 360 0 1 {name=l26 sig_type=std_logic lab=GPO}
C {lab_pin.sym} 320 330 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {MAOp1: NAND(RJ, EN): XO pull-up gate} 240 375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 330 0 0 {name=MAOp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 330 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 360 0 1 {name=l30 sig_type=std_logic lab=GPO}
C {lab_pin.sym} 640 330 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {MAOp2: NAND} 560 375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 330 0 0 {name=MAOn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 300 0 1 {name=l32 sig_type=std_logic lab=GPO}
C {lab_pin.sym} 920 330 0 0 {name=l33 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 960 360 0 1 {name=l34 sig_type=std_logic lab=AO}
C {lab_pin.sym} 960 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {MAOn1: NAND: 0.25 pF gate in 0.1 ns} 880 375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 330 0 0 {name=MAOn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 300 0 1 {name=l36 sig_type=std_logic lab=AO}
C {lab_pin.sym} 1240 330 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 360 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {MAOn2: NAND} 1200 375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 330 0 0 {name=MROp1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 300 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 330 0 0 {name=l41 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 1600 360 0 1 {name=l42 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1600 330 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {MROp1: NOR(RJ, ENB): XO pull-down gate} 1520 375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 330 0 0 {name=MROp2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 300 0 1 {name=l44 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1880 330 0 0 {name=l45 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1920 360 0 1 {name=l46 sig_type=std_logic lab=GNO}
C {lab_pin.sym} 1920 330 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {MROp2: NOR} 1840 375 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 590 0 0 {name=MROn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 560 0 1 {name=l48 sig_type=std_logic lab=GNO}
C {lab_pin.sym} 280 590 0 0 {name=l49 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 320 620 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 590 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {MROn1: NOR} 240 635 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 590 0 0 {name=MROn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 560 0 1 {name=l52 sig_type=std_logic lab=GNO}
C {lab_pin.sym} 600 590 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 620 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 590 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {MROn2: NOR} 560 635 0 0 0.16 0.16 {}
C {capa.sym} 940 590 0 0 {name=CWRJ m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 940 560 0 0 {name=l56 sig_type=std_logic lab=RINJ}
C {lab_pin.sym} 940 620 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {CWRJ: wire load estimate, RINJ from
ek_ring; remove once drawn} 880 635 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 590 0 0 {name=MPO l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 560 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 590 0 0 {name=l59 sig_type=std_logic lab=GPO}
C {lab_pin.sym} 1280 620 0 1 {name=l60 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1280 590 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {MPO: XO pull-up, 21 ohm at tt: <= 30
ohm at the slow corners} 1200 635 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 590 0 0 {name=MNO l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 560 0 1 {name=l62 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1560 590 0 0 {name=l63 sig_type=std_logic lab=GNO}
C {lab_pin.sym} 1600 620 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 590 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {MNO: XO pull-down, 20 ohm at tt} 1520 635 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 590 0 0 {name=MAIp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 560 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 590 0 0 {name=l67 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1920 620 0 1 {name=l68 sig_type=std_logic lab=GPI}
C {lab_pin.sym} 1920 590 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {MAIp1: NAND(RJB, EN): XI pull-up gate} 1840 635 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 850 0 0 {name=MAIp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 820 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 850 0 0 {name=l71 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 880 0 1 {name=l72 sig_type=std_logic lab=GPI}
C {lab_pin.sym} 320 850 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {MAIp2: NAND} 240 895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 850 0 0 {name=MAIn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 820 0 1 {name=l74 sig_type=std_logic lab=GPI}
C {lab_pin.sym} 600 850 0 0 {name=l75 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 640 880 0 1 {name=l76 sig_type=std_logic lab=AI}
C {lab_pin.sym} 640 850 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {MAIn1: NAND} 560 895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 850 0 0 {name=MAIn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 820 0 1 {name=l78 sig_type=std_logic lab=AI}
C {lab_pin.sym} 920 850 0 0 {name=l79 sig_type=std_logic lab=EN}
C {lab_pin.sym} 960 880 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 850 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {MAIn2: NAND} 880 895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 850 0 0 {name=MRIp1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 820 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 850 0 0 {name=l83 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1280 880 0 1 {name=l84 sig_type=std_logic lab=RI}
C {lab_pin.sym} 1280 850 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {MRIp1: NOR(RJB, ENB): XI pull-down gate} 1200 895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 850 0 0 {name=MRIp2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 820 0 1 {name=l86 sig_type=std_logic lab=RI}
C {lab_pin.sym} 1560 850 0 0 {name=l87 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1600 880 0 1 {name=l88 sig_type=std_logic lab=GNI}
C {lab_pin.sym} 1600 850 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {MRIp2: NOR} 1520 895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 850 0 0 {name=MRIn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 820 0 1 {name=l90 sig_type=std_logic lab=GNI}
C {lab_pin.sym} 1880 850 0 0 {name=l91 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1920 880 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 850 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {MRIn1: NOR} 1840 895 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1110 0 0 {name=MRIn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1080 0 1 {name=l94 sig_type=std_logic lab=GNI}
C {lab_pin.sym} 280 1110 0 0 {name=l95 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 1140 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1110 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {MRIn2: NOR} 240 1155 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1110 0 0 {name=MPI l=0.13u w=96u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1080 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1110 0 0 {name=l99 sig_type=std_logic lab=GPI}
C {lab_pin.sym} 640 1140 0 1 {name=l100 sig_type=std_logic lab=XI}
C {lab_pin.sym} 640 1110 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {MPI: XI pull-up, equal to MPO} 560 1155 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1110 0 0 {name=MNI l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1080 0 1 {name=l102 sig_type=std_logic lab=XI}
C {lab_pin.sym} 920 1110 0 0 {name=l103 sig_type=std_logic lab=GNI}
C {lab_pin.sym} 960 1140 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1110 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {MNI: XI pull-down, equal to MNO} 880 1155 0 0 0.16 0.16 {}
