v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ek_amp: NMOS Pierce amplifier, self-biased through rhigh, C1/C2 with the RANGE step, sleep damper, RESTORE} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 40 -200 0 0 {name=p0 lab=XI}
C {iopin.sym} 40 -180 0 0 {name=p1 lab=XO}
C {iopin.sym} 40 -160 0 0 {name=p2 lab=VDD}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=VSS}
C {iopin.sym} 40 -120 0 0 {name=p4 lab=IBP}
C {ipin.sym} 40 -100 0 0 {name=p5 lab=EN}
C {ipin.sym} 40 -80 0 0 {name=p6 lab=RESTORE}
C {ipin.sym} 40 -60 0 0 {name=p7 lab=DAMP}
C {ipin.sym} 40 -40 0 0 {name=p8 lab=RANGE}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 130 0 0 {name=M1 l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l0 sig_type=std_logic lab=XO}
C {lab_pin.sym} 280 130 0 0 {name=l1 sig_type=std_logic lab=XI}
C {lab_pin.sym} 320 160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {M1: Pierce gain device; 1.5 mS at the
80 uA start bias of 50 MHz is 3.5x
gm_crit (426 uS, 30 ohm); weak
inversion at 10 MHz} 240 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 130 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 130 0 0 {name=l5 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 640 160 0 1 {name=l6 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {MPD: mirror input: ek_reg sinks IB/8
here; L=1u to match MP} 560 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 130 0 0 {name=MP l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 130 0 0 {name=l9 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 960 160 0 1 {name=l10 sig_type=std_logic lab=XO}
C {lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {MP: M1's bias source, 8x MPD; L=1u for
output resistance, saturated up to
XO = VDD-0.3 V} 880 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 130 0 0 {name=MPX l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 130 0 0 {name=l13 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1280 160 0 1 {name=l14 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {MPX: 50 MHz: 24x MPD more, mirror 32 in
all, so ek_reg's sink spans 0.1 to
2.5 uA over both ranges} 1200 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 130 0 0 {name=MPXS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 100 0 1 {name=l16 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1560 130 0 0 {name=l17 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1600 160 0 1 {name=l18 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1600 130 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {MPXS: connects MPX to XO with RANGE high} 1520 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 130 0 0 {name=MPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 130 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1920 160 0 1 {name=l22 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1920 130 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {MPE: EN low: IBP to VDD, MP off in
sleep} 1840 175 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 300 390 0 0 {name=RB w=0.5u l=74u model=rhigh body=VSS spiceprefix=X b=49 m=1}
C {lab_pin.sym} 300 360 0 0 {name=l24 sig_type=std_logic lab=XI}
C {lab_pin.sym} 300 420 0 0 {name=l25 sig_type=std_logic lab=XO}
T {RB: self-bias XI-XO, 11 MOhm: its loss
is under 3 % of the 10 MHz 40 ohm
crystal's; DC restored by MR after
injection} 240 435 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 620 390 0 0 {name=C1 model=cap_cmim w=67.1u l=67.1u m=1 spiceprefix=X}
C {lab_pin.sym} 620 360 0 0 {name=l26 sig_type=std_logic lab=XI}
C {lab_pin.sym} 620 420 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {C1: XI load, 6.75 pF: with the 1 pF
pad and the devices, C_L = 4.0 pF
between the pins at 50 MHz
(measured: i_m/(omega V_m) - C_0)} 560 435 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 940 390 0 0 {name=C2 model=cap_cmim w=67.1u l=67.1u m=1 spiceprefix=X}
C {lab_pin.sym} 940 360 0 0 {name=l28 sig_type=std_logic lab=XO}
C {lab_pin.sym} 940 420 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {C2: XO load, equal to C1} 880 435 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 390 0 0 {name=C1R model=cap_cmim w=44.2u l=44.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 360 0 0 {name=l30 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1260 420 0 0 {name=l31 sig_type=std_logic lab=C1B}
T {C1R: 10 MHz step, 2.9 pF: C_L = 5.0 pF
with RANGE low} 1200 435 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1580 390 0 0 {name=C2R model=cap_cmim w=44.2u l=44.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 360 0 0 {name=l32 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1580 420 0 0 {name=l33 sig_type=std_logic lab=C2B}
T {C2R: 10 MHz step at XO, equal to C1R} 1520 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 390 0 0 {name=MS1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 360 0 1 {name=l34 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 1880 390 0 0 {name=l35 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1920 420 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 390 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {MS1: range switch, 40 ohm: Q of 200 on
2 pF at 10 MHz} 1840 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MS2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l38 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 280 650 0 0 {name=l39 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 320 680 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {MS2: range switch at XO, equal to MS1} 240 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 650 0 0 {name=MRIn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 620 0 1 {name=l42 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 600 650 0 0 {name=l43 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 640 680 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 650 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {MRIn: RANGE inverter} 560 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 650 0 0 {name=MRIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 650 0 0 {name=l47 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 960 680 0 1 {name=l48 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 960 650 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {MRIp: RANGE inverter} 880 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 650 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 620 0 1 {name=l50 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1240 650 0 0 {name=l51 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 1280 680 0 1 {name=l52 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1280 650 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {MD1: sleep damper, about 2.4 kOhm =
1/(omega C) at 10 MHz} 1200 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 650 0 0 {name=MD2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 620 0 1 {name=l54 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1560 650 0 0 {name=l55 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 1600 680 0 1 {name=l56 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1600 650 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {MD2: 50 MHz damper half: with MD3, 0.6
kOhm, in parallel with MD1 0.5
kOhm} 1520 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 650 0 0 {name=MD3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 620 0 1 {name=l58 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1880 650 0 0 {name=l59 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1920 680 0 1 {name=l60 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1920 650 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {MD3: 50 MHz damper, only with RANGE
high} 1840 695 0 0 0.16 0.16 {}
C {capa.sym} 300 910 0 0 {name=CWXI m=1 value=50f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 880 0 0 {name=l62 sig_type=std_logic lab=XI}
C {lab_pin.sym} 300 940 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {CWXI: wire load estimate, XI to the pad
and the other blocks; remove once
drawn} 240 955 0 0 0.16 0.16 {}
C {capa.sym} 620 910 0 0 {name=CWXO m=1 value=50f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 620 880 0 0 {name=l64 sig_type=std_logic lab=XO}
C {lab_pin.sym} 620 940 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {CWXO: wire load estimate, XO; remove
once drawn} 560 955 0 0 0.16 0.16 {}
C {capa.sym} 940 910 0 0 {name=CWIB m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 940 880 0 0 {name=l66 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 940 940 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {CWIB: wire load estimate, IBP from
ek_reg; remove once drawn} 880 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 910 0 0 {name=MR l=1.6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 1 {name=l68 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1240 910 0 0 {name=l69 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 1280 940 0 1 {name=l70 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1280 910 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {MR: RESTORE: ties XI to XO, M1
diode-connected, 25 kOhm: DC
settles within 32 cycles; it adds
400 ohm (10 MHz) and 25 ohm (50
MHz) to R_m, about 1 % of
amplitude over the 32 cycles} 1200 955 0 0 0.16 0.16 {}
