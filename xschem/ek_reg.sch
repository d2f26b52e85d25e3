v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ek_reg: reference core, peak detector with replicas, error amplifier, bias and start bias, AMP_OK} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 40 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 40 -180 0 0 {name=p1 lab=VSS}
C {iopin.sym} 40 -160 0 0 {name=p2 lab=XI}
C {ipin.sym} 40 -140 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 -120 0 0 {name=p4 lab=HOLD}
C {ipin.sym} 40 -100 0 0 {name=p5 lab=RANGE}
C {iopin.sym} 40 -80 0 0 {name=p6 lab=IBP}
C {iopin.sym} 40 -60 0 0 {name=p7 lab=IREF}
C {opin.sym} 40 -40 0 0 {name=p8 lab=AMP_OK}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 130 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l0 sig_type=std_logic lab=NB}
C {lab_pin.sym} 280 130 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {MN1: core diode, weak inversion at 0.25
uA} 240 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 130 0 0 {name=MN2 l=2u w=4u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 1 {name=l4 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 130 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 160 0 1 {name=l6 sig_type=std_logic lab=NR}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {MN2: K = 8: nVt ln 8 = 63 mV across
RREF} 560 175 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 940 130 0 0 {name=RREF w=0.5u l=42u model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 940 100 0 0 {name=l8 sig_type=std_logic lab=NR}
C {lab_pin.sym} 940 160 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {RREF: 500 kOhm: 0.25 uA core current
(MN2's body effect adds to nVt ln
8), 0.6 uW in sleep} 880 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 130 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 130 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 160 0 1 {name=l12 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 130 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {MP1: core mirror 1:1} 1200 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 130 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 100 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 130 0 0 {name=l15 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1600 160 0 1 {name=l16 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1600 130 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {MP2: core mirror diode} 1520 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 130 0 0 {name=MSU1 l=100u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 100 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 130 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 160 0 1 {name=l20 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1920 130 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {MSU1: start-up pull-up, about 50 nA} 1840 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 390 0 0 {name=MSU2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 360 0 1 {name=l22 sig_type=std_logic lab=SU}
C {lab_pin.sym} 280 390 0 0 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 320 420 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 390 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {MSU2: pulls SU low once the core runs:
0.8 uA at NB against 50 nA of MSU1} 240 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 390 0 0 {name=MSU3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 360 0 1 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 600 390 0 0 {name=l27 sig_type=std_logic lab=SU}
C {lab_pin.sym} 640 420 0 1 {name=l28 sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 390 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {MSU3: start-up kick: pulls PB down, NB
up while SU is high} 560 435 0 0 0.16 0.16 {}
C {capa.sym} 940 390 0 0 {name=CWIR m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 940 360 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 940 420 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {CWIR: wire load estimate, IREF to
ek_ring; remove once drawn} 880 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 390 0 0 {name=MNI l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 360 0 1 {name=l32 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1240 390 0 0 {name=l33 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 420 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 390 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {MNI: IREF 1 uA to ek_ring, 4x MN1, on
in sleep too} 1200 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 390 0 0 {name=MPG l=2u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 360 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 390 0 0 {name=l37 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1600 420 0 1 {name=l38 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1600 390 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {MPG: 1 uA for the awake bias} 1520 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 390 0 0 {name=MPGS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 360 0 1 {name=l40 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1880 390 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1920 420 0 1 {name=l42 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1920 390 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {MPGS: switch: awake bias only with EN} 1840 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MNG l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l44 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 280 650 0 0 {name=l45 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 320 680 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {MNG: diode of the awake bias line NB2,
1 uA} 240 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 650 0 0 {name=MNGP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 620 0 1 {name=l48 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 600 650 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 640 680 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 650 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {MNGP: holds NB2 low in sleep} 560 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 650 0 0 {name=MIEn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l52 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 650 0 0 {name=l53 sig_type=std_logic lab=EN}
C {lab_pin.sym} 960 680 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 650 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {MIEn: EN inverter} 880 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 650 0 0 {name=MIEp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 620 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 650 0 0 {name=l57 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1280 680 0 1 {name=l58 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 650 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {MIEp: EN inverter} 1200 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 650 0 0 {name=MNP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 620 0 1 {name=l60 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1560 650 0 0 {name=l61 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1600 680 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 650 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {MNP: 1 uA into the PMOS line PB2} 1520 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 650 0 0 {name=MPP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 620 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 650 0 0 {name=l65 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1920 680 0 1 {name=l66 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1920 650 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {MPP: diode of the PMOS bias line PB2} 1840 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 910 0 0 {name=MPDV l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 880 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 910 0 0 {name=l69 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 320 940 0 1 {name=l70 sig_type=std_logic lab=DV0}
C {lab_pin.sym} 320 910 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {MPDV: divider on with EN} 240 955 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 620 910 0 0 {name=RD1 w=0.5u l=122.8u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 880 0 0 {name=l72 sig_type=std_logic lab=DV0}
C {lab_pin.sym} 620 940 0 0 {name=l73 sig_type=std_logic lab=VRS}
T {RD1: 0.363 of the 1 MOhm divider, same
width as the others} 560 955 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 940 910 0 0 {name=RD2 w=0.5u l=6.56u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 880 0 0 {name=l74 sig_type=std_logic lab=VRS}
C {lab_pin.sym} 940 940 0 0 {name=l75 sig_type=std_logic lab=VR80}
T {RD2: 0.0194: 0.2 VSET} 880 955 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1260 910 0 0 {name=RD3 w=0.5u l=26.24u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 880 0 0 {name=l76 sig_type=std_logic lab=VR80}
C {lab_pin.sym} 1260 940 0 0 {name=l77 sig_type=std_logic lab=VR}
T {RD3: 0.0776: 0.8 VSET, the AMP_OK
threshold; VSET = 0.097 VDD: 0.40
Vpp at XI typical, 0.34 to 0.47
over the corners} 1200 955 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1580 910 0 0 {name=RD4 w=0.5u l=182.6u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 880 0 0 {name=l78 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1580 940 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {RD4: 0.54: VR = 0.54 VDD, the
followers' gate level} 1520 955 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1900 910 0 0 {name=CVR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 880 0 0 {name=l80 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1900 940 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {CVR: 2 pF: keeps the detector's 10 MHz
swing, through RBD, off the
divider taps} 1840 955 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 300 1170 0 0 {name=CC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1140 0 0 {name=l82 sig_type=std_logic lab=XI}
C {lab_pin.sym} 300 1200 0 0 {name=l83 sig_type=std_logic lab=DG}
T {CC: 1 pF AC coupling of XI into the
detector: 10x the gate's and RBD's
load, 0.9 of XI's swing} 240 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 620 1170 0 0 {name=RBD w=0.5u l=67.6u model=rhigh body=VSS spiceprefix=X b=9 m=1}
C {lab_pin.sym} 620 1140 0 0 {name=l84 sig_type=std_logic lab=DG}
C {lab_pin.sym} 620 1200 0 0 {name=l85 sig_type=std_logic lab=VR}
T {RBD: 2 MOhm: DC of the detector gate at
VR; its loss on XI, V^2/2R, is 3 %
of the 10 MHz 40 ohm crystal's; 2
us with CC} 560 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1170 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1140 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1170 0 0 {name=l87 sig_type=std_logic lab=DG}
C {lab_pin.sym} 960 1200 0 1 {name=l88 sig_type=std_logic lab=DET}
C {lab_pin.sym} 960 1170 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {MD: peak detector, weak-inversion
follower at 1 uA; stays on XI in
HOLD (VC is held instead)} 880 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1170 0 0 {name=CD model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1140 0 0 {name=l90 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1260 1200 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {CD: 3 pF: 33 mV droop a 10 MHz cycle,
pole 1 uA/(nVt CD) = 11 Mrad/s} 1200 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1170 0 0 {name=MID l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1140 0 1 {name=l92 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1560 1170 0 0 {name=l93 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 1600 1200 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 1170 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {MID: detector bias 1 uA} 1520 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1170 0 0 {name=MRS l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1140 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 1170 0 0 {name=l97 sig_type=std_logic lab=VRS}
C {lab_pin.sym} 1920 1200 0 1 {name=l98 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1920 1170 0 1 {name=l99 sig_type=std_logic lab=VSS}
T {MRS: replica follower, gate at VR +
VSET: the set point} 1840 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1430 0 0 {name=MIR l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1400 0 1 {name=l100 sig_type=std_logic lab=REP}
C {lab_pin.sym} 280 1430 0 0 {name=l101 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 320 1460 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1430 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {MIR: replica bias 1 uA, equal to MID} 240 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1430 0 0 {name=MR8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1400 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1430 0 0 {name=l105 sig_type=std_logic lab=VR80}
C {lab_pin.sym} 640 1460 0 1 {name=l106 sig_type=std_logic lab=REP80}
C {lab_pin.sym} 640 1430 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {MR8: replica at VR + 0.8 VSET for
AMP_OK} 560 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1430 0 0 {name=MIR8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1400 0 1 {name=l108 sig_type=std_logic lab=REP80}
C {lab_pin.sym} 920 1430 0 0 {name=l109 sig_type=std_logic lab=NB2}
C {lab_pin.sym} 960 1460 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1430 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {MIR8: its bias 1 uA} 880 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1430 0 0 {name=MOT l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1400 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1430 0 0 {name=l113 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1280 1460 0 1 {name=l114 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1280 1430 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {MOT: OTA tail 2 uA} 1200 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1430 0 0 {name=MOA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1400 0 1 {name=l116 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1560 1430 0 0 {name=l117 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1600 1460 0 1 {name=l118 sig_type=std_logic lab=OD}
C {lab_pin.sym} 1600 1430 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {MOA: pair, weak inversion, diode side} 1520 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1430 0 0 {name=MOB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1400 0 1 {name=l120 sig_type=std_logic lab=OT}
C {lab_pin.sym} 1880 1430 0 0 {name=l121 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1920 1460 0 1 {name=l122 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1920 1430 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {MOB: pair, output side: amplitude up,
VC down} 1840 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1690 0 0 {name=MOL1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1660 0 1 {name=l124 sig_type=std_logic lab=OD}
C {lab_pin.sym} 280 1690 0 0 {name=l125 sig_type=std_logic lab=OD}
C {lab_pin.sym} 320 1720 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1690 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {MOL1: mirror load, L=2u for gain} 240 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1690 0 0 {name=MOL2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1660 0 1 {name=l128 sig_type=std_logic lab=VC}
C {lab_pin.sym} 600 1690 0 0 {name=l129 sig_type=std_logic lab=OD}
C {lab_pin.sym} 640 1720 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1690 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {MOL2: mirror load output} 560 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 940 1690 0 0 {name=CVC model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 940 1660 0 0 {name=l132 sig_type=std_logic lab=VC}
C {lab_pin.sym} 940 1720 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {CVC: 1 pF: OTA output pole about 1
Mrad/s, 2.7x the 50 MHz crossover;
10 MHz ripple on VC / 60} 880 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1690 0 0 {name=MLIM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1660 0 1 {name=l134 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1240 1690 0 0 {name=l135 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1280 1720 0 1 {name=l136 sig_type=std_logic lab=MBD}
C {lab_pin.sym} 1280 1690 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {MLIM: limiter: IB never exceeds the
start bias, whatever VC does (a
detector glitch can't run the bias
away)} 1200 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1690 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1660 0 1 {name=l138 sig_type=std_logic lab=MBD}
C {lab_pin.sym} 1560 1690 0 0 {name=l139 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1600 1720 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 1690 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {MB: sinks the amplifier's bias over
its mirror (8 or 32): 0.1 to 3 uA
for VC = 0.17 to 0.35 V, inside
the OTA's output range; ln(IB)
near linear in VC; 5 kOhm when
fully on, so MLIM limits} 1520 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1690 0 0 {name=MVCL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1660 0 1 {name=l142 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1880 1690 0 0 {name=l143 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1920 1720 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 1690 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {MVCL: VC low in sleep: no amplifier bias} 1840 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1950 0 0 {name=MBH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1920 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1950 0 0 {name=l147 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 320 1980 0 1 {name=l148 sig_type=std_logic lab=VC}
C {lab_pin.sym} 320 1950 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {MBH: HOLD: VC pulled up, MB fully on,
MLIM sets the start bias} 240 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1950 0 0 {name=MSD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1920 0 1 {name=l150 sig_type=std_logic lab=VS}
C {lab_pin.sym} 600 1950 0 0 {name=l151 sig_type=std_logic lab=VS}
C {lab_pin.sym} 640 1980 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1950 0 1 {name=l153 sig_type=std_logic lab=VSS}
T {MSD: start-bias diode, equal to MLIM} 560 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1950 0 0 {name=MPS l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1920 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1950 0 0 {name=l155 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 960 1980 0 1 {name=l156 sig_type=std_logic lab=VS}
C {lab_pin.sym} 960 1950 0 1 {name=l157 sig_type=std_logic lab=VDD}
T {MPS: start bias 0.75 uA (x8 = 6 uA in
M1 at 10 MHz)} 880 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1950 0 0 {name=MPSX l=1u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1920 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1950 0 0 {name=l159 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1280 1980 0 1 {name=l160 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1280 1950 0 1 {name=l161 sig_type=std_logic lab=VDD}
T {MPSX: 50 MHz start bias: 2.25 uA more
(x32 in ek_amp: about 80 uA)} 1200 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1950 0 0 {name=MSX l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1920 0 1 {name=l162 sig_type=std_logic lab=SX}
C {lab_pin.sym} 1560 1950 0 0 {name=l163 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1600 1980 0 1 {name=l164 sig_type=std_logic lab=VS}
C {lab_pin.sym} 1600 1950 0 1 {name=l165 sig_type=std_logic lab=VSS}
T {MSX: adds the 50 MHz part with RANGE} 1520 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1950 0 0 {name=MCT l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1920 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 1950 0 0 {name=l167 sig_type=std_logic lab=PB2}
C {lab_pin.sym} 1920 1980 0 1 {name=l168 sig_type=std_logic lab=CT}
C {lab_pin.sym} 1920 1950 0 1 {name=l169 sig_type=std_logic lab=VDD}
T {MCT: comparator tail 0.5 uA} 1840 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2210 0 0 {name=MCA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2180 0 1 {name=l170 sig_type=std_logic lab=CT}
C {lab_pin.sym} 280 2210 0 0 {name=l171 sig_type=std_logic lab=REP80}
C {lab_pin.sym} 320 2240 0 1 {name=l172 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 320 2210 0 1 {name=l173 sig_type=std_logic lab=VDD}
T {MCA: comparator pair} 240 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2210 0 0 {name=MCB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2180 0 1 {name=l174 sig_type=std_logic lab=CT}
C {lab_pin.sym} 600 2210 0 0 {name=l175 sig_type=std_logic lab=DET}
C {lab_pin.sym} 640 2240 0 1 {name=l176 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 640 2210 0 1 {name=l177 sig_type=std_logic lab=VDD}
T {MCB: comparator pair, detector side} 560 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2210 0 0 {name=MCL1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2180 0 1 {name=l178 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 920 2210 0 0 {name=l179 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 960 2240 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 2210 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {MCL1: comparator load} 880 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2210 0 0 {name=MCL2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2180 0 1 {name=l182 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1240 2210 0 0 {name=l183 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 1280 2240 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2210 0 1 {name=l185 sig_type=std_logic lab=VSS}
T {MCL2: comparator load output} 1200 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 2210 0 0 {name=MCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 2180 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 2210 0 0 {name=l187 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1600 2240 0 1 {name=l188 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1600 2210 0 1 {name=l189 sig_type=std_logic lab=VDD}
T {MCP: CMP high in sleep: AMP_OK low, no
crossbar} 1520 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2210 0 0 {name=MAIn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2180 0 1 {name=l190 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 1880 2210 0 0 {name=l191 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1920 2240 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 2210 0 1 {name=l193 sig_type=std_logic lab=VSS}
T {MAIn: AMP_OK inverter} 1840 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2470 0 0 {name=MAIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2440 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 2470 0 0 {name=l195 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 320 2500 0 1 {name=l196 sig_type=std_logic lab=AMP_OK}
C {lab_pin.sym} 320 2470 0 1 {name=l197 sig_type=std_logic lab=VDD}
T {MAIp: AMP_OK inverter} 240 2515 0 0 0.16 0.16 {}
