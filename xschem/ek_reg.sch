v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ek_reg: PTAT/rppd reference core, peak detector and replicas, error amplifier with hold, tracking start-bias limiter, AMP_OK with hysteresis} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 40 -220 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 -200 0 0 {name=p1 lab=VSS}
C {iopin.sym} 40 -180 0 0 {name=p2 lab=XI}
C {ipin.sym} 40 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 -140 0 0 {name=p4 lab=HOLD}
C {ipin.sym} 40 -120 0 0 {name=p5 lab=RESTORE}
C {ipin.sym} 40 -100 0 0 {name=p6 lab=EN_RING}
C {ipin.sym} 40 -80 0 0 {name=p7 lab=RANGE}
C {iopin.sym} 40 -60 0 0 {name=p8 lab=IBP}
C {iopin.sym} 40 -40 0 0 {name=p9 lab=IREF}
C {opin.sym} 40 -20 0 0 {name=p10 lab=AMP_OK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 130 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l0 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 130 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {MN1: core diode, unit of the 1:8 pair, weak inversion at 0.1 uA} 240 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 130 0 0 {name=MN2_1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 1 {name=l4 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 130 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 160 0 1 {name=l6 sig_type=std_logic lab=NR}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {MN2_1: core unit 1 of 8 (own instance: 3x3 common centroid with MN1)} 560 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 130 0 0 {name=MN2_2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 100 0 1 {name=l8 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 130 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 160 0 1 {name=l10 sig_type=std_logic lab=NR}
C {lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {MN2_2: core unit 2 of 8 (own instance: 3x3 common centroid with MN1)} 880 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 130 0 0 {name=MN2_3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l12 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1240 130 0 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 160 0 1 {name=l14 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {MN2_3: core unit 3 of 8 (own instance: 3x3 common centroid with MN1)} 1200 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 130 0 0 {name=MN2_4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 100 0 1 {name=l16 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1560 130 0 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1600 160 0 1 {name=l18 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1600 130 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MN2_4: core unit 4 of 8 (own instance: 3x3 common centroid with MN1)} 1520 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 130 0 0 {name=MN2_5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 100 0 1 {name=l20 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1880 130 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1920 160 0 1 {name=l22 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {MN2_5: core unit 5 of 8 (own instance: 3x3 common centroid with MN1)} 1840 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 390 0 0 {name=MN2_6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 360 0 1 {name=l24 sig_type=std_logic lab=PB}
C {lab_pin.sym} 280 390 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 420 0 1 {name=l26 sig_type=std_logic lab=NR}
C {lab_pin.sym} 320 390 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MN2_6: core unit 6 of 8 (own instance: 3x3 common centroid with MN1)} 240 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 390 0 0 {name=MN2_7 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 360 0 1 {name=l28 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 390 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 420 0 1 {name=l30 sig_type=std_logic lab=NR}
C {lab_pin.sym} 640 390 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {MN2_7: core unit 7 of 8 (own instance: 3x3 common centroid with MN1)} 560 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 390 0 0 {name=MN2_8 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 360 0 1 {name=l32 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 390 0 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 420 0 1 {name=l34 sig_type=std_logic lab=NR}
C {lab_pin.sym} 960 390 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {MN2_8: core unit 8 of 8 (own instance: 3x3 common centroid with MN1)} 880 435 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1260 390 0 0 {name=RREF w=0.5u l=73u model=rppd body=VSS spiceprefix=X b=29 m=1}
C {lab_pin.sym} 1260 360 0 0 {name=l36 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1260 420 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {RREF: 770 kOhm rppd: nVt ln8/R, 0.1 uA PTAT over rppd (+-10 %), the limiter's and IREF's tracking} 1200 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 390 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 360 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 390 0 0 {name=l39 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1600 420 0 1 {name=l40 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1600 390 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {MP1: core mirror 1:1} 1520 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 390 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 360 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 390 0 0 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1920 420 0 1 {name=l44 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1920 390 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {MP2: core mirror diode} 1840 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 650 0 0 {name=MSU1A l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 650 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 680 0 1 {name=l48 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 320 650 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {MSU1A: start-up pull-up, two in series: about 25 nA} 240 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 650 0 0 {name=MSU1B l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 620 0 1 {name=l50 sig_type=std_logic lab=SU1}
C {lab_pin.sym} 600 650 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 680 0 1 {name=l52 sig_type=std_logic lab=SU}
C {lab_pin.sym} 640 650 0 1 {name=l53 sig_type=std_logic lab=VDD}
T {MSU1B: start-up pull-up, second of two} 560 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 650 0 0 {name=MSU2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l54 sig_type=std_logic lab=SU}
C {lab_pin.sym} 920 650 0 0 {name=l55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 680 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 650 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {MSU2: pulls SU low once the core runs} 880 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 650 0 0 {name=MSU3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 620 0 1 {name=l58 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1240 650 0 0 {name=l59 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1280 680 0 1 {name=l60 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 650 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {MSU3: start-up kick while SU is high} 1200 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 650 0 0 {name=MIEn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 620 0 1 {name=l62 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1560 650 0 0 {name=l63 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1600 680 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 650 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {MIEn: EN inverter} 1520 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 650 0 0 {name=MIEp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 620 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 650 0 0 {name=l67 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1920 680 0 1 {name=l68 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1920 650 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {MIEp: EN inverter} 1840 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 910 0 0 {name=MIHn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 880 0 1 {name=l70 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 280 910 0 0 {name=l71 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 320 940 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 910 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {MIHn: HOLD inverter} 240 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 910 0 0 {name=MIHp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 880 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 910 0 0 {name=l75 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 640 940 0 1 {name=l76 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 640 910 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {MIHp: HOLD inverter} 560 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 910 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 880 0 1 {name=l78 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 920 910 0 0 {name=l79 sig_type=std_logic lab=EN}
C {lab_pin.sym} 960 940 0 1 {name=l80 sig_type=std_logic lab=NA}
C {lab_pin.sym} 960 910 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {MNA1: NAND(EN, HOLDB)} 880 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 910 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 1 {name=l82 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1240 910 0 0 {name=l83 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1280 940 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 910 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {MNA2: NAND(EN, HOLDB)} 1200 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 910 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 880 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 910 0 0 {name=l87 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1600 940 0 1 {name=l88 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1600 910 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {MPA1: NAND(EN, HOLDB)} 1520 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 910 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 880 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 910 0 0 {name=l91 sig_type=std_logic lab=HOLDB}
C {lab_pin.sym} 1920 940 0 1 {name=l92 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1920 910 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {MPA2: NAND(EN, HOLDB)} 1840 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1170 0 0 {name=MIRn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1140 0 1 {name=l94 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 280 1170 0 0 {name=l95 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 320 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1170 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {MIRn: RUN: error amplifier drives VC} 240 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1170 0 0 {name=MIRp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1140 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1170 0 0 {name=l99 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 640 1200 0 1 {name=l100 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 640 1170 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {MIRp: RUN inverter} 560 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1170 0 0 {name=MISn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1140 0 1 {name=l102 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 920 1170 0 0 {name=l103 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 960 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1170 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {MISn: RESTORE inverter} 880 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1170 0 0 {name=MISp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1140 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1170 0 0 {name=l107 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 1280 1200 0 1 {name=l108 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1280 1170 0 1 {name=l109 sig_type=std_logic lab=VDD}
T {MISp: RESTORE inverter} 1200 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1170 0 0 {name=MNI l=4u w=2u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1140 0 1 {name=l110 sig_type=std_logic lab=IRD}
C {lab_pin.sym} 1560 1170 0 0 {name=l111 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1600 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 1170 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {MNI: IREF 1 uA sink: 7 x MN1 (their drains sit higher)} 1520 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1170 0 0 {name=MIS l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1140 0 1 {name=l114 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1880 1170 0 0 {name=l115 sig_type=std_logic lab=EN_RING}
C {lab_pin.sym} 1920 1200 0 1 {name=l116 sig_type=std_logic lab=IRD}
C {lab_pin.sym} 1920 1170 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {MIS: IREF only while the ring runs} 1840 1215 0 0 0.16 0.16 {}
C {capa.sym} 300 1430 0 0 {name=CWIR m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 1400 0 0 {name=l118 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 300 1460 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {CWIR: wire load estimate, IREF to ek_ring; remove once drawn} 240 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1430 0 0 {name=MPG l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1400 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1430 0 0 {name=l121 sig_type=std_logic lab=PB}
C {lab_pin.sym} 640 1460 0 1 {name=l122 sig_type=std_logic lab=G1}
C {lab_pin.sym} 640 1430 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {MPG: 0.1 uA for the awake lines, equal to MP2} 560 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1430 0 0 {name=MPGS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1400 0 1 {name=l124 sig_type=std_logic lab=G1}
C {lab_pin.sym} 920 1430 0 0 {name=l125 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 1460 0 1 {name=l126 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 960 1430 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {MPGS: awake lines only with EN} 880 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1430 0 0 {name=MNG l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1400 0 1 {name=l128 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1240 1430 0 0 {name=l129 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1280 1460 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1430 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {MNG: NB2 diode, the sinks' unit: 0.1 uA} 1200 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1430 0 0 {name=MNGP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1400 0 1 {name=l132 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1560 1430 0 0 {name=l133 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1600 1460 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 1430 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {MNGP: NB2 low in sleep} 1520 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1430 0 0 {name=MNP l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1400 0 1 {name=l136 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1880 1430 0 0 {name=l137 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1920 1460 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1430 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {MNP: 0.1 uA into the PMOS line} 1840 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1690 0 0 {name=MPP l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1660 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1690 0 0 {name=l141 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 320 1720 0 1 {name=l142 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 320 1690 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {MPP: PB2 diode, the PMOS unit: 0.1 uA} 240 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1690 0 0 {name=MPB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1660 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1690 0 0 {name=l145 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 1720 0 1 {name=l146 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 640 1690 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {MPB2: PB2 at VDD in sleep: tails and limiter off} 560 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1690 0 0 {name=MPDV l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1660 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1690 0 0 {name=l149 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 1720 0 1 {name=l150 sig_type=std_logic lab=DV0}
C {lab_pin.sym} 960 1690 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {MPDV: divider on with EN} 880 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1260 1690 0 0 {name=RD1 w=0.5u l=48.4u model=rhigh body=VSS spiceprefix=X b=8 m=1}
C {lab_pin.sym} 1260 1660 0 0 {name=l152 sig_type=std_logic lab=DV0}
C {lab_pin.sym} 1260 1720 0 0 {name=l153 sig_type=std_logic lab=VRS}
T {RD1: 0.356 of the 4 MOhm divider} 1200 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1580 1690 0 0 {name=RD2 w=0.5u l=25.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 1660 0 0 {name=l154 sig_type=std_logic lab=VRS}
C {lab_pin.sym} 1580 1720 0 0 {name=l155 sig_type=std_logic lab=VR80}
T {RD2: 0.0208: 0.2 VSET} 1520 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1900 1690 0 0 {name=RD2B w=0.5u l=5.1u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 1660 0 0 {name=l156 sig_type=std_logic lab=VR80}
C {lab_pin.sym} 1900 1720 0 0 {name=l157 sig_type=std_logic lab=VR76}
T {RD2B: 0.0042: 0.04 VSET, AMP_OK's hysteresis} 1840 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 300 1950 0 0 {name=RD3 w=0.5u l=48.3u model=rhigh body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 300 1920 0 0 {name=l158 sig_type=std_logic lab=VR76}
C {lab_pin.sym} 300 1980 0 0 {name=l159 sig_type=std_logic lab=VR}
T {RD3: 0.079: VSET = 0.104 VDD, 0.40 Vpp at XI typical} 240 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 620 1950 0 0 {name=RD4 w=0.5u l=66u model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 620 1920 0 0 {name=l160 sig_type=std_logic lab=VR}
C {lab_pin.sym} 620 1980 0 0 {name=l161 sig_type=std_logic lab=VSS}
T {RD4: 0.54: VR, the followers' gate level} 560 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 940 1950 0 0 {name=CVR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 940 1920 0 0 {name=l162 sig_type=std_logic lab=VR}
C {lab_pin.sym} 940 1980 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {CVR: 2 pF: keeps the detector's swing off the taps} 880 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1950 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1920 0 0 {name=l164 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1260 1980 0 0 {name=l165 sig_type=std_logic lab=DG}
T {CC: 1 pF AC coupling of XI, 0.9 of its swing} 1200 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1580 1950 0 0 {name=RBD w=0.5u l=67.6u model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1580 1920 0 0 {name=l166 sig_type=std_logic lab=DG}
C {lab_pin.sym} 1580 1980 0 0 {name=l167 sig_type=std_logic lab=VR}
T {RBD: 2 MOhm: DG's DC at VR} 1520 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1950 0 0 {name=MDRn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1920 0 1 {name=l168 sig_type=std_logic lab=DG}
C {lab_pin.sym} 1880 1950 0 0 {name=l169 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 1920 1980 0 1 {name=l170 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1920 1950 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {MDRn: DG reset to VR in RESTORE} 1840 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2210 0 0 {name=MDRp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2180 0 1 {name=l172 sig_type=std_logic lab=VR}
C {lab_pin.sym} 280 2210 0 0 {name=l173 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 320 2240 0 1 {name=l174 sig_type=std_logic lab=DG}
C {lab_pin.sym} 320 2210 0 1 {name=l175 sig_type=std_logic lab=VDD}
T {MDRp: DG reset to VR in RESTORE} 240 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2210 0 0 {name=MD1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2180 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2210 0 0 {name=l177 sig_type=std_logic lab=DG}
C {lab_pin.sym} 640 2240 0 1 {name=l178 sig_type=std_logic lab=DET}
C {lab_pin.sym} 640 2210 0 1 {name=l179 sig_type=std_logic lab=VSS}
T {MD1: peak detector follower, unit 1 of 2 (ABBA with MRS)} 560 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2210 0 0 {name=MD2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2180 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2210 0 0 {name=l181 sig_type=std_logic lab=DG}
C {lab_pin.sym} 960 2240 0 1 {name=l182 sig_type=std_logic lab=DET}
C {lab_pin.sym} 960 2210 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {MD2: peak detector follower, unit 2 of 2} 880 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2210 0 0 {name=CD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 2180 0 0 {name=l184 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1260 2240 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {CD: 0.15 pF at 50 MHz: pole 0.2 uA/(nVt CD), 4 times the direct path's crossover} 1200 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1580 2210 0 0 {name=CDX model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 2180 0 0 {name=l186 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1580 2240 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {CDX: 0.6 pF more at 10 MHz: the same droop a cycle as at 50 MHz} 1520 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2210 0 0 {name=MDX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2180 0 1 {name=l188 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1880 2210 0 0 {name=l189 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1920 2240 0 1 {name=l190 sig_type=std_logic lab=DX}
C {lab_pin.sym} 1920 2210 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {MDX: CDX in at 10 MHz} 1840 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2470 0 0 {name=MDXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2440 0 1 {name=l192 sig_type=std_logic lab=DX}
C {lab_pin.sym} 280 2470 0 0 {name=l193 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 320 2500 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2470 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {MDXP: CDX's plate held low at 50 MHz} 240 2515 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2470 0 0 {name=MIGn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2440 0 1 {name=l196 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 600 2470 0 0 {name=l197 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 640 2500 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2470 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {MIGn: RANGE inverter} 560 2515 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2470 0 0 {name=MIGp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2440 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2470 0 0 {name=l201 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 960 2500 0 1 {name=l202 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 960 2470 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {MIGp: RANGE inverter} 880 2515 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2470 0 0 {name=MID1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2440 0 1 {name=l204 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1240 2470 0 0 {name=l205 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1280 2500 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2470 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {MID1: detector sink unit 1 of 2} 1200 2515 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2470 0 0 {name=MID2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 2440 0 1 {name=l208 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1560 2470 0 0 {name=l209 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1600 2500 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 2470 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {MID2: detector sink unit 2 of 2} 1520 2515 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2470 0 0 {name=MRS1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2440 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 2470 0 0 {name=l213 sig_type=std_logic lab=VRS}
C {lab_pin.sym} 1920 2500 0 1 {name=l214 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1920 2470 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {MRS1: replica at VR + VSET, unit 1 of 2} 1840 2515 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2730 0 0 {name=MRS2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2700 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2730 0 0 {name=l217 sig_type=std_logic lab=VRS}
C {lab_pin.sym} 320 2760 0 1 {name=l218 sig_type=std_logic lab=REP}
C {lab_pin.sym} 320 2730 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {MRS2: replica at VR + VSET, unit 2 of 2} 240 2775 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2730 0 0 {name=MIR1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2700 0 1 {name=l220 sig_type=std_logic lab=REP}
C {lab_pin.sym} 600 2730 0 0 {name=l221 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 640 2760 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2730 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {MIR1: replica sink unit 1 of 2} 560 2775 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2730 0 0 {name=MIR2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2700 0 1 {name=l224 sig_type=std_logic lab=REP}
C {lab_pin.sym} 920 2730 0 0 {name=l225 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 960 2760 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 2730 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {MIR2: replica sink unit 2 of 2} 880 2775 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2730 0 0 {name=MR81 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2700 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 2730 0 0 {name=l229 sig_type=std_logic lab=VRH}
C {lab_pin.sym} 1280 2760 0 1 {name=l230 sig_type=std_logic lab=REP80}
C {lab_pin.sym} 1280 2730 0 1 {name=l231 sig_type=std_logic lab=VSS}
T {MR81: AMP_OK replica, unit 1 of 2} 1200 2775 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 2730 0 0 {name=MR82 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 2700 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 2730 0 0 {name=l233 sig_type=std_logic lab=VRH}
C {lab_pin.sym} 1600 2760 0 1 {name=l234 sig_type=std_logic lab=REP80}
C {lab_pin.sym} 1600 2730 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {MR82: AMP_OK replica, unit 2 of 2} 1520 2775 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2730 0 0 {name=MIR81 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2700 0 1 {name=l236 sig_type=std_logic lab=REP80}
C {lab_pin.sym} 1880 2730 0 0 {name=l237 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1920 2760 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 2730 0 1 {name=l239 sig_type=std_logic lab=VSS}
T {MIR81: AMP_OK replica sink unit 1 of 2} 1840 2775 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2990 0 0 {name=MIR82 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2960 0 1 {name=l240 sig_type=std_logic lab=REP80}
C {lab_pin.sym} 280 2990 0 0 {name=l241 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 320 3020 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2990 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {MIR82: AMP_OK replica sink unit 2 of 2} 240 3035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2990 0 0 {name=MOT l=2u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2960 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 2990 0 0 {name=l245 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 640 3020 0 1 {name=l246 sig_type=std_logic lab=OT}
C {lab_pin.sym} 640 2990 0 1 {name=l247 sig_type=std_logic lab=VDD}
T {MOT: tail 0.4 uA, 4 units} 560 3035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2990 0 0 {name=MOA1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2960 0 1 {name=l248 sig_type=std_logic lab=OT}
C {lab_pin.sym} 920 2990 0 0 {name=l249 sig_type=std_logic lab=REP}
C {lab_pin.sym} 960 3020 0 1 {name=l250 sig_type=std_logic lab=OD}
C {lab_pin.sym} 960 2990 0 1 {name=l251 sig_type=std_logic lab=VDD}
T {MOA1: pair, replica side, unit 1 of 2 (ABBA)} 880 3035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2990 0 0 {name=MOA2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2960 0 1 {name=l252 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1240 2990 0 0 {name=l253 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1280 3020 0 1 {name=l254 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1280 2990 0 1 {name=l255 sig_type=std_logic lab=VDD}
T {MOA2: pair, replica side, unit 2 of 2} 1200 3035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 2990 0 0 {name=MOB1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 2960 0 1 {name=l256 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1560 2990 0 0 {name=l257 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1600 3020 0 1 {name=l258 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1600 2990 0 1 {name=l259 sig_type=std_logic lab=VDD}
T {MOB1: pair, detector side, unit 1 of 2} 1520 3035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 2990 0 0 {name=MOB2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 2960 0 1 {name=l260 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1880 2990 0 0 {name=l261 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1920 3020 0 1 {name=l262 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1920 2990 0 1 {name=l263 sig_type=std_logic lab=VDD}
T {MOB2: pair, detector side, unit 2 of 2} 1840 3035 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3250 0 0 {name=MOL1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3220 0 1 {name=l264 sig_type=std_logic lab=OD}
C {lab_pin.sym} 280 3250 0 0 {name=l265 sig_type=std_logic lab=OD}
C {lab_pin.sym} 320 3280 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 3250 0 1 {name=l267 sig_type=std_logic lab=VSS}
T {MOL1: load diode, long for gain and match} 240 3295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3250 0 0 {name=MOL2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3220 0 1 {name=l268 sig_type=std_logic lab=VO}
C {lab_pin.sym} 600 3250 0 0 {name=l269 sig_type=std_logic lab=OD}
C {lab_pin.sym} 640 3280 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3250 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {MOL2: load mirror output} 560 3295 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 940 3250 0 0 {name=RL w=0.5u l=74u model=rhigh body=VSS spiceprefix=X b=29 m=1}
C {lab_pin.sym} 940 3220 0 0 {name=l272 sig_type=std_logic lab=VO}
C {lab_pin.sym} 940 3280 0 0 {name=l273 sig_type=std_logic lab=OD}
T {RL: 6.6 MOhm: sets the gain near 12 and the output pole with CVC} 880 3295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3250 0 0 {name=MSWn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3220 0 1 {name=l274 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1240 3250 0 0 {name=l275 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1280 3280 0 1 {name=l276 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1280 3250 0 1 {name=l277 sig_type=std_logic lab=VSS}
T {MSWn: HOLD opens the output, VC is kept} 1200 3295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 3250 0 0 {name=MSWp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 3220 0 1 {name=l278 sig_type=std_logic lab=VO}
C {lab_pin.sym} 1560 3250 0 0 {name=l279 sig_type=std_logic lab=RUNB}
C {lab_pin.sym} 1600 3280 0 1 {name=l280 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1600 3250 0 1 {name=l281 sig_type=std_logic lab=VDD}
T {MSWp: HOLD opens the output, VC is kept} 1520 3295 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1900 3250 0 0 {name=CVC model=cap_cmim w=19u l=19u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 3220 0 0 {name=l282 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1900 3280 0 0 {name=l283 sig_type=std_logic lab=VSS}
T {CVC: 0.55 pF: output pole 0.5 Mrad/s with RL, and VC's hold} 1840 3295 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3510 0 0 {name=MVL l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3480 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3510 0 0 {name=l285 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 3540 0 1 {name=l286 sig_type=std_logic lab=VC}
C {lab_pin.sym} 320 3510 0 1 {name=l287 sig_type=std_logic lab=VDD}
T {MVL: VC at VDD in sleep: every wake starts at the start bias} 240 3555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3510 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3480 0 1 {name=l288 sig_type=std_logic lab=MBD}
C {lab_pin.sym} 600 3510 0 0 {name=l289 sig_type=std_logic lab=VC}
C {lab_pin.sym} 640 3540 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3510 0 1 {name=l291 sig_type=std_logic lab=VSS}
T {MB: sink: VC stays inside the error amplifier's output range at every corner} 560 3555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3510 0 0 {name=MLIM l=1u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3480 0 1 {name=l292 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 920 3510 0 0 {name=l293 sig_type=std_logic lab=VS}
C {lab_pin.sym} 960 3540 0 1 {name=l294 sig_type=std_logic lab=MBD}
C {lab_pin.sym} 960 3510 0 1 {name=l295 sig_type=std_logic lab=VSS}
T {MLIM: limiter: 4 x MSD caps the sink at the start bias} 880 3555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3510 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3480 0 1 {name=l296 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1240 3510 0 0 {name=l297 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1280 3540 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 3510 0 1 {name=l299 sig_type=std_logic lab=VSS}
T {MSD: start-bias diode, unit of MLIM} 1200 3555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 3510 0 0 {name=MPS l=4u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 3480 0 1 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 3510 0 0 {name=l301 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1600 3540 0 1 {name=l302 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1600 3510 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {MPS: 10 MHz limit / 4 from the core itself: PTAT over rppd} 1520 3555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 3510 0 0 {name=MPSS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3480 0 1 {name=l304 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1880 3510 0 0 {name=l305 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1920 3540 0 1 {name=l306 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1920 3510 0 1 {name=l307 sig_type=std_logic lab=VDD}
T {MPSS: start-bias reference only with EN} 1840 3555 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3770 0 0 {name=MPSX l=4u w=15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3740 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 3770 0 0 {name=l309 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 3800 0 1 {name=l310 sig_type=std_logic lab=SX}
C {lab_pin.sym} 320 3770 0 1 {name=l311 sig_type=std_logic lab=VDD}
T {MPSX: 50 MHz part of the limit / 4} 240 3815 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3770 0 0 {name=MSX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3740 0 1 {name=l312 sig_type=std_logic lab=SX}
C {lab_pin.sym} 600 3770 0 0 {name=l313 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 640 3800 0 1 {name=l314 sig_type=std_logic lab=SP}
C {lab_pin.sym} 640 3770 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {MSX: adds the 50 MHz part with RANGE} 560 3815 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 940 3770 0 0 {name=RCF w=0.5u l=67.6u model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 940 3740 0 0 {name=l316 sig_type=std_logic lab=DET}
C {lab_pin.sym} 940 3800 0 0 {name=l317 sig_type=std_logic lab=DETF}
T {RCF: 2 MOhm with CCF: the detector's ripple off the comparator} 880 3815 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3770 0 0 {name=CCF model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3740 0 0 {name=l318 sig_type=std_logic lab=DETF}
C {lab_pin.sym} 1260 3800 0 0 {name=l319 sig_type=std_logic lab=VSS}
T {CCF: 0.2 pF: 0.4 us with RCF} 1200 3815 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 3770 0 0 {name=MCT l=2u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 3740 0 1 {name=l320 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 3770 0 0 {name=l321 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1600 3800 0 1 {name=l322 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1600 3770 0 1 {name=l323 sig_type=std_logic lab=VDD}
T {MCT: comparator tail 0.2 uA} 1520 3815 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 3770 0 0 {name=MCA l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 3740 0 1 {name=l324 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1880 3770 0 0 {name=l325 sig_type=std_logic lab=REP80}
C {lab_pin.sym} 1920 3800 0 1 {name=l326 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 1920 3770 0 1 {name=l327 sig_type=std_logic lab=VDD}
T {MCA: comparator pair, threshold side} 1840 3815 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 4030 0 0 {name=MCB l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4000 0 1 {name=l328 sig_type=std_logic lab=CT}
C {lab_pin.sym} 280 4030 0 0 {name=l329 sig_type=std_logic lab=DETF}
C {lab_pin.sym} 320 4060 0 1 {name=l330 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 320 4030 0 1 {name=l331 sig_type=std_logic lab=VDD}
T {MCB: comparator pair, detector side} 240 4075 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 4030 0 0 {name=MCL1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 4000 0 1 {name=l332 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 600 4030 0 0 {name=l333 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 640 4060 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 4030 0 1 {name=l335 sig_type=std_logic lab=VSS}
T {MCL1: comparator load} 560 4075 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4030 0 0 {name=MCL2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 4000 0 1 {name=l336 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 920 4030 0 0 {name=l337 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 960 4060 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 4030 0 1 {name=l339 sig_type=std_logic lab=VSS}
T {MCL2: comparator load output} 880 4075 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 4030 0 0 {name=MCPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4000 0 1 {name=l340 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1240 4030 0 0 {name=l341 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 4060 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 4030 0 1 {name=l343 sig_type=std_logic lab=VSS}
T {MCPD: CMP low in sleep, nothing fights it there} 1200 4075 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 4030 0 0 {name=MNR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 4000 0 1 {name=l344 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 1560 4030 0 0 {name=l345 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1600 4060 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 4030 0 1 {name=l347 sig_type=std_logic lab=VSS}
T {MNR1: AMP_OK = NOR(CMP, ENB, HOLD)} 1520 4075 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 4030 0 0 {name=MNR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 4000 0 1 {name=l348 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 1880 4030 0 0 {name=l349 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1920 4060 0 1 {name=l350 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 4030 0 1 {name=l351 sig_type=std_logic lab=VSS}
T {MNR2: NOR: low asleep} 1840 4075 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4290 0 0 {name=MNR3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4260 0 1 {name=l352 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 280 4290 0 0 {name=l353 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 320 4320 0 1 {name=l354 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 4290 0 1 {name=l355 sig_type=std_logic lab=VSS}
T {MNR3: NOR: low in HOLD, so RESTORE's droop of DET cannot chatter} 240 4335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4290 0 0 {name=MPR1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4260 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 4290 0 0 {name=l357 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 640 4320 0 1 {name=l358 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 640 4290 0 1 {name=l359 sig_type=std_logic lab=VDD}
T {MPR1: NOR pull-up stack} 560 4335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 4290 0 0 {name=MPR2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 4260 0 1 {name=l360 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 920 4290 0 0 {name=l361 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 4320 0 1 {name=l362 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 960 4290 0 1 {name=l363 sig_type=std_logic lab=VDD}
T {MPR2: NOR pull-up stack} 880 4335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4290 0 0 {name=MPR3 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4260 0 1 {name=l364 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 1240 4290 0 0 {name=l365 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1280 4320 0 1 {name=l366 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 1280 4290 0 1 {name=l367 sig_type=std_logic lab=VDD}
T {MPR3: NOR pull-up stack} 1200 4335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 4290 0 0 {name=MIOn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 4260 0 1 {name=l368 sig_type=std_logic lab=AOKB}
C {lab_pin.sym} 1560 4290 0 0 {name=l369 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 1600 4320 0 1 {name=l370 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 4290 0 1 {name=l371 sig_type=std_logic lab=VSS}
T {MIOn: AMP_OK inverter for the hysteresis} 1520 4335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 4290 0 0 {name=MIOp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 4260 0 1 {name=l372 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 4290 0 0 {name=l373 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 1920 4320 0 1 {name=l374 sig_type=std_logic lab=AOKB}
C {lab_pin.sym} 1920 4290 0 1 {name=l375 sig_type=std_logic lab=VDD}
T {MIOp: AMP_OK inverter} 1840 4335 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 4550 0 0 {name=MH8n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 4520 0 1 {name=l376 sig_type=std_logic lab=VRH}
C {lab_pin.sym} 280 4550 0 0 {name=l377 sig_type=std_logic lab=AOKB}
C {lab_pin.sym} 320 4580 0 1 {name=l378 sig_type=std_logic lab=VR80}
C {lab_pin.sym} 320 4550 0 1 {name=l379 sig_type=std_logic lab=VSS}
T {MH8n: threshold 0.80 VSET while AMP_OK is low} 240 4595 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 4550 0 0 {name=MH8p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 4520 0 1 {name=l380 sig_type=std_logic lab=VR80}
C {lab_pin.sym} 600 4550 0 0 {name=l381 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 640 4580 0 1 {name=l382 sig_type=std_logic lab=VRH}
C {lab_pin.sym} 640 4550 0 1 {name=l383 sig_type=std_logic lab=VDD}
T {MH8p: threshold 0.80 VSET} 560 4595 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4550 0 0 {name=MH7n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 4520 0 1 {name=l384 sig_type=std_logic lab=VRH}
C {lab_pin.sym} 920 4550 0 0 {name=l385 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 960 4580 0 1 {name=l386 sig_type=std_logic lab=VR76}
C {lab_pin.sym} 960 4550 0 1 {name=l387 sig_type=std_logic lab=VSS}
T {MH7n: threshold 0.76 VSET while AMP_OK is high} 880 4595 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 4550 0 0 {name=MH7p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 4520 0 1 {name=l388 sig_type=std_logic lab=VR76}
C {lab_pin.sym} 1240 4550 0 0 {name=l389 sig_type=std_logic lab=AOKB}
C {lab_pin.sym} 1280 4580 0 1 {name=l390 sig_type=std_logic lab=VRH}
C {lab_pin.sym} 1280 4550 0 1 {name=l391 sig_type=std_logic lab=VDD}
T {MH7p: threshold 0.76 VSET} 1200 4595 0 0 0.16 0.16 {}
