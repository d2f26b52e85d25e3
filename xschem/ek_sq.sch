v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ek_sq: AC-coupled self-biased squarer; XCLK free, CLK gated until READY} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 40 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p1 lab=VSS}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=EN}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=XI}
C {ipin.sym} 40 -120 0 0 {name=p5 lab=READY}
C {opin.sym} 40 -100 0 0 {name=p6 lab=XCLK}
C {opin.sym} 40 -80 0 0 {name=p4 lab=CLK}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=CS model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 20 0 0 {name=l0 sig_type=std_logic lab=XI}
C {lab_pin.sym} 300 80 0 0 {name=l1 sig_type=std_logic lab=SA}
T {CS: 0.5 pF AC coupling} 240 95 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 620 50 0 0 {name=RF w=0.5u l=67.6u model=rhigh body=VSS spiceprefix=X b=19 m=1}
C {lab_pin.sym} 620 20 0 0 {name=l2 sig_type=std_logic lab=SA}
C {lab_pin.sym} 620 80 0 0 {name=l3 sig_type=std_logic lab=SB}
T {RF: 4 MOhm feedback: self-bias at the
trip point; high-pass well under 1
MHz} 560 95 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 50 0 0 {name=MSP1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 20 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 50 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 960 80 0 1 {name=l6 sig_type=std_logic lab=SP}
C {lab_pin.sym} 960 50 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {MSP1: starving and enable: limits the
first stage's crossbar current} 880 95 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 50 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 20 0 1 {name=l8 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1240 50 0 0 {name=l9 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1280 80 0 1 {name=l10 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1280 50 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {MSP2: first stage} 1200 95 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 50 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 20 0 1 {name=l12 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1560 50 0 0 {name=l13 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1600 80 0 1 {name=l14 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1600 50 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {MSN2: first stage} 1520 95 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 50 0 0 {name=MSN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 20 0 1 {name=l16 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1880 50 0 0 {name=l17 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1920 80 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {MSN1: starving and enable} 1840 95 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 310 0 0 {name=MSPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 1 {name=l20 sig_type=std_logic lab=SB}
C {lab_pin.sym} 280 310 0 0 {name=l21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 340 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 310 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {MSPD: SB low in sleep: CLK low} 240 355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 310 0 0 {name=MI2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 280 0 1 {name=l24 sig_type=std_logic lab=SC}
C {lab_pin.sym} 600 310 0 0 {name=l25 sig_type=std_logic lab=SB}
C {lab_pin.sym} 640 340 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 310 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MI2n: second stage} 560 355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 310 0 0 {name=MI2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 280 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 310 0 0 {name=l29 sig_type=std_logic lab=SB}
C {lab_pin.sym} 960 340 0 1 {name=l30 sig_type=std_logic lab=SC}
C {lab_pin.sym} 960 310 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {MI2p: second stage} 880 355 0 0 0.16 0.16 {}
C {capa.sym} 1260 310 0 0 {name=CWCK m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1260 280 0 0 {name=l32 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1260 340 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {CWCK: wire load estimate, CLK to the
port; remove once drawn} 1200 355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 310 0 0 {name=MI3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 280 0 1 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1560 310 0 0 {name=l35 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1600 340 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 310 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {MI3n: CLK, 50 fF in under 0.3 ns} 1520 355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 310 0 0 {name=MI3p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 280 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 310 0 0 {name=l39 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1920 340 0 1 {name=l40 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1920 310 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {MI3p: CLK} 1840 355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 570 0 0 {name=MIEn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 540 0 1 {name=l42 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 280 570 0 0 {name=l43 sig_type=std_logic lab=EN}
C {lab_pin.sym} 320 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 570 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {MIEn: EN inverter} 240 615 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 570 0 0 {name=MIEp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 540 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 570 0 0 {name=l47 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 600 0 1 {name=l48 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {MIEp: EN inverter} 560 615 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 830 0 0 {name=MXn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 800 0 1 {name=l101 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 280 830 0 0 {name=l102 sig_type=std_logic lab=SC}
C {lab_pin.sym} 320 860 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 830 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MXn: XCLK to the logic} 240 875 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 830 0 0 {name=MXp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 800 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 830 0 0 {name=l106 sig_type=std_logic lab=SC}
C {lab_pin.sym} 640 860 0 1 {name=l107 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 640 830 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MXp: XCLK to the logic} 560 875 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 830 0 0 {name=MKn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 800 0 1 {name=l109 sig_type=std_logic lab=XCKB}
C {lab_pin.sym} 920 830 0 0 {name=l110 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 960 860 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 830 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {MKn: latch clock, inverted} 880 875 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 830 0 0 {name=MKp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 800 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 830 0 0 {name=l114 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 1280 860 0 1 {name=l115 sig_type=std_logic lab=XCKB}
C {lab_pin.sym} 1280 830 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {MKp: latch clock, inverted} 1200 875 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 830 0 0 {name=MT1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 800 0 1 {name=l117 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1560 830 0 0 {name=l118 sig_type=std_logic lab=XCKB}
C {lab_pin.sym} 1600 860 0 1 {name=l119 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1600 830 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {MT1n: READY in while XCLK is low} 1520 875 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 830 0 0 {name=MT1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 800 0 1 {name=l121 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1880 830 0 0 {name=l122 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 1920 860 0 1 {name=l123 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1920 830 0 1 {name=l124 sig_type=std_logic lab=VDD}
T {MT1p: READY in while XCLK is low} 1840 875 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1090 0 0 {name=MLn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1060 0 1 {name=l125 sig_type=std_logic lab=LDB}
C {lab_pin.sym} 280 1090 0 0 {name=l126 sig_type=std_logic lab=LD}
C {lab_pin.sym} 320 1120 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1090 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MLn: latch} 240 1135 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1090 0 0 {name=MLp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1060 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1090 0 0 {name=l130 sig_type=std_logic lab=LD}
C {lab_pin.sym} 640 1120 0 1 {name=l131 sig_type=std_logic lab=LDB}
C {lab_pin.sym} 640 1090 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {MLp: latch} 560 1135 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1090 0 0 {name=MFn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1060 0 1 {name=l133 sig_type=std_logic lab=LDF}
C {lab_pin.sym} 920 1090 0 0 {name=l134 sig_type=std_logic lab=LDB}
C {lab_pin.sym} 960 1120 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1090 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {MFn: latch keeper} 880 1135 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1090 0 0 {name=MFp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1060 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1090 0 0 {name=l138 sig_type=std_logic lab=LDB}
C {lab_pin.sym} 1280 1120 0 1 {name=l139 sig_type=std_logic lab=LDF}
C {lab_pin.sym} 1280 1090 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {MFp: latch keeper} 1200 1135 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1090 0 0 {name=MT2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1060 0 1 {name=l141 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1560 1090 0 0 {name=l142 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 1600 1120 0 1 {name=l143 sig_type=std_logic lab=LDF}
C {lab_pin.sym} 1600 1090 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {MT2n: keeper closed while XCLK is high} 1520 1135 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1090 0 0 {name=MT2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1060 0 1 {name=l145 sig_type=std_logic lab=LDF}
C {lab_pin.sym} 1880 1090 0 0 {name=l146 sig_type=std_logic lab=XCKB}
C {lab_pin.sym} 1920 1120 0 1 {name=l147 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1920 1090 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {MT2p: keeper closed while XCLK is high} 1840 1135 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1350 0 0 {name=MGn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1320 0 1 {name=l149 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 280 1350 0 0 {name=l150 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 320 1380 0 1 {name=l151 sig_type=std_logic lab=GN}
C {lab_pin.sym} 320 1350 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {MGn1: gate, XCLK and the latched READY} 240 1395 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1350 0 0 {name=MGn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1320 0 1 {name=l153 sig_type=std_logic lab=GN}
C {lab_pin.sym} 600 1350 0 0 {name=l154 sig_type=std_logic lab=LD}
C {lab_pin.sym} 640 1380 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1350 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {MGn2: gate} 560 1395 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1350 0 0 {name=MGp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1320 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1350 0 0 {name=l158 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 960 1380 0 1 {name=l159 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 960 1350 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {MGp1: gate} 880 1395 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1350 0 0 {name=MGp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1320 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1350 0 0 {name=l162 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1280 1380 0 1 {name=l163 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1280 1350 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {MGp2: gate} 1200 1395 0 0 0.16 0.16 {}

C {capa.sym} 940 570 0 0 {name=CWXC m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 940 540 0 0 {name=l200 sig_type=std_logic lab=XCLK}
C {lab_pin.sym} 940 600 0 0 {name=l201 sig_type=std_logic lab=VSS}
T {CWXC: wire load estimate, XCLK to the
logic; remove once drawn} 880 615 0 0 0.16 0.16 {}
T {A clock gate: READY passes the latch only while XCLK is low, so CLK starts and stops
with whole high phases; the logic changes READY just after a rising edge of XCLK.} 240 760 0 0 0.2 0.2 {}
