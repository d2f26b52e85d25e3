v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ek_drv: tri-state antiphase injection driver, rail to rail, off with reverse gate drive} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 40 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p1 lab=VSS}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=EN}
C {ipin.sym} 40 -140 0 0 {name=p3 lab=EN_AMP}
C {ipin.sym} 40 -120 0 0 {name=p4 lab=RINJ}
C {iopin.sym} 40 -100 0 0 {name=p5 lab=XI}
C {iopin.sym} 40 -80 0 0 {name=p6 lab=XO}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 130 0 0 {name=MIEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l0 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 130 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {MIEn: EN inverter} 240 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 130 0 0 {name=MIEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 130 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 160 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {MIEp: EN inverter} 560 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 130 0 0 {name=MIAn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 100 0 1 {name=l8 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 920 130 0 0 {name=l9 sig_type=std_logic lab=RINJ}
C {lab_pin.sym} 960 160 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {MIAn: input inverter: 3 fF on the ring} 880 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 130 0 0 {name=MIAp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 130 0 0 {name=l13 sig_type=std_logic lab=RINJ}
C {lab_pin.sym} 1280 160 0 1 {name=l14 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {MIAp: input inverter} 1200 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 130 0 0 {name=MIBn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 100 0 1 {name=l16 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 1560 130 0 0 {name=l17 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1600 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MIBn: second inverter, drives the XO side's
gates} 1520 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 130 0 0 {name=MIBp l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 130 0 0 {name=l21 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1920 160 0 1 {name=l22 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {MIBp: second inverter} 1840 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 390 0 0 {name=MAOp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 360 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 390 0 0 {name=l25 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 320 420 0 1 {name=l26 sig_type=std_logic lab=GPO}
C {lab_pin.sym} 320 390 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {MAOp1: NAND(RJ, EN): XO pull-up gate} 240 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 390 0 0 {name=MAOp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 360 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 390 0 0 {name=l29 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 420 0 1 {name=l30 sig_type=std_logic lab=GPO}
C {lab_pin.sym} 640 390 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {MAOp2: NAND: holds GPO at VDD when off} 560 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 390 0 0 {name=MAOn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 360 0 1 {name=l32 sig_type=std_logic lab=GPO}
C {lab_pin.sym} 920 390 0 0 {name=l33 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 960 420 0 1 {name=l34 sig_type=std_logic lab=AO}
C {lab_pin.sym} 960 390 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {MAOn1: NAND: 0.2 pF gate in 0.1 ns} 880 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 390 0 0 {name=MAOn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 360 0 1 {name=l36 sig_type=std_logic lab=AO}
C {lab_pin.sym} 1240 390 0 0 {name=l37 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 420 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 390 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {MAOn2: NAND} 1200 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 390 0 0 {name=MROp1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 360 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 390 0 0 {name=l41 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 1600 420 0 1 {name=l42 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1600 390 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {MROp1: NOR(RJ, ENB): XO pull-down gate; series
pair sized to match the NAND's delay} 1520 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 390 0 0 {name=MROp2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 360 0 1 {name=l44 sig_type=std_logic lab=RO}
C {lab_pin.sym} 1880 390 0 0 {name=l45 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1920 420 0 1 {name=l46 sig_type=std_logic lab=GNO}
C {lab_pin.sym} 1920 390 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {MROp2: NOR} 1840 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MROn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l48 sig_type=std_logic lab=GNO}
C {lab_pin.sym} 280 650 0 0 {name=l49 sig_type=std_logic lab=RJ}
C {lab_pin.sym} 320 680 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {MROn1: NOR} 240 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 650 0 0 {name=MROn2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 620 0 1 {name=l52 sig_type=std_logic lab=GNO}
C {lab_pin.sym} 600 650 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 680 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 650 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {MROn2: NOR: holds GNO at VSS when off} 560 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 650 0 0 {name=MAIp1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 650 0 0 {name=l57 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 960 680 0 1 {name=l58 sig_type=std_logic lab=GPI}
C {lab_pin.sym} 960 650 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {MAIp1: NAND(RJB, EN): XI pull-up gate} 880 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 650 0 0 {name=MAIp2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 620 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 650 0 0 {name=l61 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 680 0 1 {name=l62 sig_type=std_logic lab=GPI}
C {lab_pin.sym} 1280 650 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {MAIp2: NAND} 1200 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 650 0 0 {name=MAIn1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 620 0 1 {name=l64 sig_type=std_logic lab=GPI}
C {lab_pin.sym} 1560 650 0 0 {name=l65 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 1600 680 0 1 {name=l66 sig_type=std_logic lab=AI}
C {lab_pin.sym} 1600 650 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {MAIn1: NAND} 1520 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 650 0 0 {name=MAIn2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 620 0 1 {name=l68 sig_type=std_logic lab=AI}
C {lab_pin.sym} 1880 650 0 0 {name=l69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1920 680 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 650 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {MAIn2: NAND} 1840 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 910 0 0 {name=MRIp1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 880 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 910 0 0 {name=l73 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 320 940 0 1 {name=l74 sig_type=std_logic lab=RI}
C {lab_pin.sym} 320 910 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {MRIp1: NOR(RJB, ENB): XI pull-down gate} 240 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 910 0 0 {name=MRIp2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 880 0 1 {name=l76 sig_type=std_logic lab=RI}
C {lab_pin.sym} 600 910 0 0 {name=l77 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 940 0 1 {name=l78 sig_type=std_logic lab=GNI}
C {lab_pin.sym} 640 910 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {MRIp2: NOR} 560 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 910 0 0 {name=MRIn1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 880 0 1 {name=l80 sig_type=std_logic lab=GNI}
C {lab_pin.sym} 920 910 0 0 {name=l81 sig_type=std_logic lab=RJB}
C {lab_pin.sym} 960 940 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 910 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {MRIn1: NOR} 880 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 910 0 0 {name=MRIn2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 1 {name=l84 sig_type=std_logic lab=GNI}
C {lab_pin.sym} 1240 910 0 0 {name=l85 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 940 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 910 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {MRIn2: NOR} 1200 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 910 0 0 {name=MPO l=0.13u w=125u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 880 0 1 {name=l88 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 1560 910 0 0 {name=l89 sig_type=std_logic lab=GPO}
C {lab_pin.sym} 1600 940 0 1 {name=l90 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1600 910 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {MPO: XO pull-up: 23 ohm at ss_hot, 27 with
MPH (bound 30 at 50 MHz). Off, its gate
sits 1.1 V above VPR and only drain
junction leakage remains, 1.3 nA at
ff_hot} 1520 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 910 0 0 {name=MNO l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 880 0 1 {name=l92 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1880 910 0 0 {name=l93 sig_type=std_logic lab=GNO}
C {lab_pin.sym} 1920 940 0 1 {name=l94 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1920 910 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {MNO: XO pull-down: 21 ohm at ss_hot, 24 with
MNF. Off, its source VNR sits 0.1 V
above VSS (ff_hot), so a pin held at 0.1
to 0.5 V sees under 2 nA} 1840 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1170 0 0 {name=MPI l=0.13u w=125u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1140 0 1 {name=l96 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 280 1170 0 0 {name=l97 sig_type=std_logic lab=GPI}
C {lab_pin.sym} 320 1200 0 1 {name=l98 sig_type=std_logic lab=XI}
C {lab_pin.sym} 320 1170 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {MPI: XI pull-up, equal to MPO} 240 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1170 0 0 {name=MNI l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1140 0 1 {name=l100 sig_type=std_logic lab=XI}
C {lab_pin.sym} 600 1170 0 0 {name=l101 sig_type=std_logic lab=GNI}
C {lab_pin.sym} 640 1200 0 1 {name=l102 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 640 1170 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {MNI: XI pull-down, equal to MNO} 560 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1170 0 0 {name=MPH l=0.3u w=1200u ng=240 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1140 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1170 0 0 {name=l105 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 1200 0 1 {name=l106 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 960 1170 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {MPH: header, 4.4 ohm at ss_hot; static during
INJECT, so its gate costs no energy a
cycle. L=0.3u: a quarter of the minimum
length's leakage for 1.4 times the
resistance} 880 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1170 0 0 {name=MNF l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1140 0 1 {name=l108 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1240 1170 0 0 {name=l109 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 1200 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1170 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {MNF: footer, 3.4 ohm at ss_cold, static
during INJECT} 1200 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1170 0 0 {name=MJ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1140 0 1 {name=l112 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 1560 1170 0 0 {name=l113 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1600 1200 0 1 {name=l114 sig_type=std_logic lab=VJ}
C {lab_pin.sym} 1600 1170 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {MJ1: off: joins VPR to VNR, so MPH's leakage
feeds MCL} 1520 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1170 0 0 {name=MJ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1140 0 1 {name=l116 sig_type=std_logic lab=VJ}
C {lab_pin.sym} 1880 1170 0 0 {name=l117 sig_type=std_logic lab=EN_AMP}
C {lab_pin.sym} 1920 1200 0 1 {name=l118 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1920 1170 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {MJ2: only while the amplifier runs: in sleep
nothing holds the rails and no current
flows} 1840 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1430 0 0 {name=MCL l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1400 0 1 {name=l120 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 280 1430 0 0 {name=l121 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 320 1460 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1430 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {MCL: clamp: holds VNR at 0.1 V on MPH's 0.5
uA leakage at ff_hot, lower where
leakage is small. Sized for equal pin
currents at 0.1 and 0.5 V (2 nA at
ff_hot)} 240 1475 0 0 0.16 0.16 {}
C {capa.sym} 620 1430 0 0 {name=CWRJ m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 620 1400 0 0 {name=l124 sig_type=std_logic lab=RINJ}
C {lab_pin.sym} 620 1460 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {CWRJ: wire load estimate, RINJ from ek_ring;
remove once drawn} 560 1475 0 0 0.16 0.16 {}
C {capa.sym} 940 1430 0 0 {name=CWVP m=1 value=50f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 940 1400 0 0 {name=l126 sig_type=std_logic lab=VPR}
C {lab_pin.sym} 940 1460 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {CWVP: wire load estimate, VPR across both
pull-ups; remove once drawn} 880 1475 0 0 0.16 0.16 {}
C {capa.sym} 1260 1430 0 0 {name=CWVN m=1 value=50f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1260 1400 0 0 {name=l128 sig_type=std_logic lab=VNR}
C {lab_pin.sym} 1260 1460 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {CWVN: wire load estimate, VNR across both
pull-downs; remove once drawn} 1200 1475 0 0 0.16 0.16 {}
