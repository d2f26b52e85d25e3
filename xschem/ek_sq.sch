v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ek_sq: AC-coupled self-biased squarer, starved first stage, two inverters to CLK} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 40 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p1 lab=VSS}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=EN}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=XI}
C {opin.sym} 40 -120 0 0 {name=p4 lab=CLK}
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
port and the logic; remove once
drawn} 1200 355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 310 0 0 {name=MI3n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 280 0 1 {name=l34 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1560 310 0 0 {name=l35 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1600 340 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 310 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {MI3n: output, 50 fF in under 0.3 ns} 1520 355 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 310 0 0 {name=MI3p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 280 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 310 0 0 {name=l39 sig_type=std_logic lab=SC}
C {lab_pin.sym} 1920 340 0 1 {name=l40 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1920 310 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {MI3p: output} 1840 355 0 0 0.16 0.16 {}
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
