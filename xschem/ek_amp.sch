v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ek_amp: NMOS Pierce amplifier, rhigh self-bias, DC servo, C1/C2 with the RANGE step, sleep damper, RESTORE} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 40 -200 0 0 {name=p0 lab=XI}
C {iopin.sym} 40 -180 0 0 {name=p1 lab=XO}
C {iopin.sym} 40 -160 0 0 {name=p2 lab=VDD}
C {iopin.sym} 40 -140 0 0 {name=p3 lab=VSS}
C {iopin.sym} 40 -120 0 0 {name=p4 lab=IBP}
C {ipin.sym} 40 -100 0 0 {name=p5 lab=EN}
C {ipin.sym} 40 -80 0 0 {name=p6 lab=RESTORE}
C {ipin.sym} 40 -60 0 0 {name=p7 lab=DAMP}
C {ipin.sym} 40 -40 0 0 {name=p8 lab=RANGE}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 130 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 100 0 1 {name=l0 sig_type=std_logic lab=XO}
C {lab_pin.sym} 280 130 0 0 {name=l1 sig_type=std_logic lab=XI}
C {lab_pin.sym} 320 160 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {M1: Pierce gain device; 1.37 mS at the 80 uA
start bias of 50 MHz is 3.2x gm_crit
(426 uS, 30 ohm); weak inversion at 10
MHz. Minimum length: its halo sets V_GS
0.1 V above a 0.3u device's, so XO's
trough stays off VSS at ff_hot; W keeps
gm/I within 7 %} 240 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 130 0 0 {name=MPD l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 130 0 0 {name=l5 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 640 160 0 1 {name=l6 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 640 130 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {MPD: mirror input: ek_reg sinks IB/8 here;
its 2u finger is the unit of MP and MPX} 560 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 130 0 0 {name=MP l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 130 0 0 {name=l9 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 960 160 0 1 {name=l10 sig_type=std_logic lab=XO}
C {lab_pin.sym} 960 130 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {MP: M1's bias source, 8 units of MPD; L=1u
for output resistance, saturated up to
XO = VDD-0.3 V} 880 175 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 130 0 0 {name=MPX l=1u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 130 0 0 {name=l13 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1280 160 0 1 {name=l14 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1280 130 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {MPX: 50 MHz: 24 units more, mirror 32 in all,
so ek_reg's sink spans 0.1 to 2.5 uA
over both ranges} 1200 175 0 0 0.16 0.16 {}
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
T {MPE: EN low: IBP to VDD, MP off in sleep} 1840 175 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 300 390 0 0 {name=RB1 w=0.5u l=74u model=rhigh body=VSS spiceprefix=X b=24 m=1}
C {lab_pin.sym} 300 360 0 0 {name=l24 sig_type=std_logic lab=XI}
C {lab_pin.sym} 300 420 0 0 {name=l25 sig_type=std_logic lab=M}
T {RB1: self-bias XI-XO, first half of 11 MOhm;
its loss is under 3 % of the 10 MHz 40
ohm crystal's. M, the midpoint, carries
the pins' mean with no swing and is the
servo's sense node} 240 435 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 620 390 0 0 {name=RB2 w=0.5u l=74u model=rhigh body=VSS spiceprefix=X b=24 m=1}
C {lab_pin.sym} 620 360 0 0 {name=l26 sig_type=std_logic lab=M}
C {lab_pin.sym} 620 420 0 0 {name=l27 sig_type=std_logic lab=XO}
T {RB2: second half of the self-bias} 560 435 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 940 390 0 0 {name=C1 model=cap_cmim w=66.5u l=66.5u m=1 spiceprefix=X}
C {lab_pin.sym} 940 360 0 0 {name=l28 sig_type=std_logic lab=XI}
C {lab_pin.sym} 940 420 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {C1: XI load: with the 1 pF pad, RS's end
(0.16 pF) and the devices, 4.05 pF
between the pins at 50 MHz (.ac at the
steady bias, tt), as in the first cut} 880 435 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1260 390 0 0 {name=C2 model=cap_cmim w=68.0u l=68.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 360 0 0 {name=l30 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1260 420 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {C2: XO load: XI's total capacitance, matched
on XO} 1200 435 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1580 390 0 0 {name=C1R model=cap_cmim w=44.0u l=44.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 360 0 0 {name=l32 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1580 420 0 0 {name=l33 sig_type=std_logic lab=C1B}
T {C1R: 10 MHz step, 2.9 pF: C_L = 5.0 pF with
RANGE low} 1520 435 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1900 390 0 0 {name=C2R model=cap_cmim w=44.0u l=44.0u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 360 0 0 {name=l34 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1900 420 0 0 {name=l35 sig_type=std_logic lab=C2B}
T {C2R: 10 MHz step at XO, equal to C1R} 1840 435 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MS1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 1 {name=l36 sig_type=std_logic lab=C1B}
C {lab_pin.sym} 280 650 0 0 {name=l37 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 320 680 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {MS1: range switch, 40 ohm: Q of 200 on 2 pF
at 10 MHz} 240 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 650 0 0 {name=MS2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 620 0 1 {name=l40 sig_type=std_logic lab=C2B}
C {lab_pin.sym} 600 650 0 0 {name=l41 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 640 680 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 650 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {MS2: range switch at XO, equal to MS1} 560 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 650 0 0 {name=MRIn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 620 0 1 {name=l44 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 920 650 0 0 {name=l45 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 960 680 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 650 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {MRIn: RANGE inverter} 880 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 650 0 0 {name=MRIp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 620 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 650 0 0 {name=l49 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 1280 680 0 1 {name=l50 sig_type=std_logic lab=RANGEB}
C {lab_pin.sym} 1280 650 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {MRIp: RANGE inverter} 1200 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 650 0 0 {name=MD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 620 0 1 {name=l52 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1560 650 0 0 {name=l53 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 1600 680 0 1 {name=l54 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1600 650 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {MD1: sleep damper, about 2.4 kOhm = 1/(omega
C) at 10 MHz} 1520 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 650 0 0 {name=MD2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 620 0 1 {name=l56 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1880 650 0 0 {name=l57 sig_type=std_logic lab=DAMP}
C {lab_pin.sym} 1920 680 0 1 {name=l58 sig_type=std_logic lab=DM}
C {lab_pin.sym} 1920 650 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {MD2: 50 MHz damper half: with MD3, 0.6 kOhm,
in parallel with MD1 0.5 kOhm} 1840 695 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 910 0 0 {name=MD3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 880 0 1 {name=l60 sig_type=std_logic lab=DM}
C {lab_pin.sym} 280 910 0 0 {name=l61 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 320 940 0 1 {name=l62 sig_type=std_logic lab=XO}
C {lab_pin.sym} 320 910 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {MD3: 50 MHz damper, only with RANGE high} 240 955 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 620 910 0 0 {name=RT1 w=0.5u l=3.8u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 880 0 0 {name=l64 sig_type=std_logic lab=XI}
C {lab_pin.sym} 620 940 0 0 {name=l65 sig_type=std_logic lab=N1}
T {RT1: RESTORE tie, XI side: 12.6 kOhm, with
MR1 13 kOhm. Across the pins, 26 kOhm
puts M1 at its own bias point with the
crystal's swing in 32 cycles and costs
about 1 % of amplitude over them} 560 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 910 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 880 0 1 {name=l66 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 910 0 0 {name=l67 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 960 940 0 1 {name=l68 sig_type=std_logic lab=T}
C {lab_pin.sym} 960 910 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {MR1: RESTORE switch, 0.6 kOhm behind RT1,
where the swing is small: an all-MOS tie
rectifies the swing and sat 10 mV under
the pins' mean, the error the servo's
presets then carried} 880 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 910 0 0 {name=MR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 880 0 1 {name=l70 sig_type=std_logic lab=T}
C {lab_pin.sym} 1240 910 0 0 {name=l71 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 1280 940 0 1 {name=l72 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1280 910 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {MR2: RESTORE switch, XO side, equal to MR1; T
carries the pins' mean with no swing} 1200 955 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1580 910 0 0 {name=RT2 w=0.5u l=3.8u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 880 0 0 {name=l74 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1580 940 0 0 {name=l75 sig_type=std_logic lab=XO}
T {RT2: RESTORE tie, XO side, equal to RT1} 1520 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 910 0 0 {name=MT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 880 0 1 {name=l76 sig_type=std_logic lab=T}
C {lab_pin.sym} 1880 910 0 0 {name=l77 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 1920 940 0 1 {name=l78 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1920 910 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {MT: RESTORE: presets the servo's reference
XF to the pins' DC, so the servo starts
balanced at the release} 1840 955 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1170 0 0 {name=MTM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1140 0 1 {name=l80 sig_type=std_logic lab=T}
C {lab_pin.sym} 280 1170 0 0 {name=l81 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 320 1200 0 1 {name=l82 sig_type=std_logic lab=M}
C {lab_pin.sym} 320 1170 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {MTM: RESTORE: presets M as well. Left alone,
M follows the pins' return from the
rails over 1 us (2.75 MOhm), and the K
path, 3 mV off at the release, pulled
0.2 uA out of XO} 240 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 620 1170 0 0 {name=RS w=0.5u l=100u model=rhigh body=VSS spiceprefix=X b=33 m=1}
C {lab_pin.sym} 620 1140 0 0 {name=l84 sig_type=std_logic lab=XI}
C {lab_pin.sym} 620 1200 0 0 {name=l85 sig_type=std_logic lab=XF}
T {RS: servo reference: XI's DC. 10 MOhm to its
own 0.17 pF end and MBI's gate, 2.5 us:
XF must follow XI's DC faster than the
servo's loop, or the lag moves XO
against XI. 2 mV of ripple; its loss is
0.6 % of the 10 MHz 40 ohm crystal's} 560 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1170 0 0 {name=MTL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1140 0 1 {name=l86 sig_type=std_logic lab=T}
C {lab_pin.sym} 920 1170 0 0 {name=l87 sig_type=std_logic lab=RESTORE}
C {lab_pin.sym} 960 1200 0 1 {name=l88 sig_type=std_logic lab=MLP}
C {lab_pin.sym} 960 1170 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {MTL: RESTORE: presets MLP the same way} 880 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 1260 1170 0 0 {name=RLP w=0.5u l=100u model=rhigh body=VSS spiceprefix=X b=16 m=1}
C {lab_pin.sym} 1260 1140 0 0 {name=l90 sig_type=std_logic lab=M}
C {lab_pin.sym} 1260 1200 0 0 {name=l91 sig_type=std_logic lab=MLP}
T {RLP: M low-passed for the K path's reference,
5 MOhm: the path has no gain at DC, so
it cannot move M1's bias. Short, to keep
its end capacitance off M} 1200 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1580 1170 0 0 {name=CLP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1580 1140 0 0 {name=l92 sig_type=std_logic lab=MLP}
C {lab_pin.sym} 1580 1200 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {CLP: with RLP, 10 us: the K path is whole
from 50 kHz, under the loop's crossover} 1520 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1170 0 0 {name=MBE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1140 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 1170 0 0 {name=l95 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1920 1200 0 1 {name=l96 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1920 1170 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {MBE: EN low: BP to VDD, the servo off in
sleep} 1840 1215 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1430 0 0 {name=MBP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1400 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1430 0 0 {name=l99 sig_type=std_logic lab=BP}
C {lab_pin.sym} 320 1460 0 1 {name=l100 sig_type=std_logic lab=BP}
C {lab_pin.sym} 320 1430 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {MBP: servo bias diode; its 2u finger is the
unit of the servo's tails} 240 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/rhigh.sym} 620 1430 0 0 {name=RBI w=0.5u l=100u model=rhigh body=VSS spiceprefix=X b=6 m=1}
C {lab_pin.sym} 620 1400 0 0 {name=l102 sig_type=std_logic lab=BP}
C {lab_pin.sym} 620 1460 0 0 {name=l103 sig_type=std_logic lab=BS}
T {RBI: servo bias, 2 MOhm: 0.36 uA at tt (0.22
at ss_cold, 0.64 at ff_hot); independent
of IB, so the loop's gain does not
follow the range} 560 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1430 0 0 {name=MBS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1400 0 1 {name=l104 sig_type=std_logic lab=BS}
C {lab_pin.sym} 920 1430 0 0 {name=l105 sig_type=std_logic lab=EN}
C {lab_pin.sym} 960 1460 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 1430 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {MBS: EN switch of the bias} 880 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1430 0 0 {name=MTI l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1430 0 0 {name=l109 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1280 1460 0 1 {name=l110 sig_type=std_logic lab=STI}
C {lab_pin.sym} 1280 1430 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {MTI: servo tail, two units, 0.72 uA at tt: 10
uS from the pair; 10 nA moves XI - XO by
2 to 5 mV} 1200 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 1430 0 0 {name=MAI l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 1400 0 1 {name=l112 sig_type=std_logic lab=STI}
C {lab_pin.sym} 1560 1430 0 0 {name=l113 sig_type=std_logic lab=M}
C {lab_pin.sym} 1600 1460 0 1 {name=l114 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1600 1430 0 1 {name=l115 sig_type=std_logic lab=VDD}
T {MAI: servo pair, M side; weak inversion, 16
um2 for about 1 mV of offset} 1520 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1430 0 0 {name=MBI l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1400 0 1 {name=l116 sig_type=std_logic lab=STI}
C {lab_pin.sym} 1880 1430 0 0 {name=l117 sig_type=std_logic lab=XF}
C {lab_pin.sym} 1920 1460 0 1 {name=l118 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1920 1430 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {MBI: servo pair, reference side} 1840 1475 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1690 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1660 0 1 {name=l120 sig_type=std_logic lab=DB}
C {lab_pin.sym} 280 1690 0 0 {name=l121 sig_type=std_logic lab=DB}
C {lab_pin.sym} 320 1720 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1690 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {MNB: pair load diode; 8 times MV's W/L for 8
times its current, so DB sits at V1 and
the load mirror sees equal V_DS} 240 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1690 0 0 {name=MNA l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1660 0 1 {name=l124 sig_type=std_logic lab=V1}
C {lab_pin.sym} 600 1690 0 0 {name=l125 sig_type=std_logic lab=DB}
C {lab_pin.sym} 640 1720 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1690 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {MNA: pair load mirror; the pair's difference
current goes to MV} 560 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1690 0 0 {name=MCV l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1660 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 1690 0 0 {name=l129 sig_type=std_logic lab=BP}
C {lab_pin.sym} 960 1720 0 1 {name=l130 sig_type=std_logic lab=V1}
C {lab_pin.sym} 960 1690 0 1 {name=l131 sig_type=std_logic lab=VDD}
T {MCV: I_b/8, 45 nA at tt, into MV, equal to
MC: the output's quiescent current,
small because XI's trough nears VSS and
MO rectifies part of it there} 880 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1690 0 0 {name=MV l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1660 0 1 {name=l132 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1240 1690 0 0 {name=l133 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1280 1720 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1690 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {MV: output mirror input: MCV's current plus
the pair's difference. L=16u: MO's drain
sits on XI, 0.1 to 0.25 V above V1, and
a shorter device mirrors up to 18 % high
there (ff_hot)} 1200 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1690 0 0 {name=MO l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1660 0 1 {name=l136 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1560 1690 0 0 {name=l137 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1600 1720 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 1690 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {MO: servo output into XI, copy of MV; 45 nA
at balance} 1520 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1690 0 0 {name=MC l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1660 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 1690 0 0 {name=l141 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1920 1720 0 1 {name=l142 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1920 1690 0 1 {name=l143 sig_type=std_logic lab=VDD}
T {MC: servo output source, equal to MCV: the
net current is the pair's difference, up
to 45 nA into XI (28 nA at ss_cold) and
0.7 uA out of it} 1840 1735 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1950 0 0 {name=MTO l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1920 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 1950 0 0 {name=l145 sig_type=std_logic lab=BP}
C {lab_pin.sym} 320 1980 0 1 {name=l146 sig_type=std_logic lab=STO}
C {lab_pin.sym} 320 1950 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {MTO: K path tail, 12 units: XO receives 6
times the XI path's current near the
loop's crossover, which cancels M1's own
pole there (3 times leaves 45 deg at
ss_cold)} 240 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1950 0 0 {name=MAO l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1920 0 1 {name=l148 sig_type=std_logic lab=STO}
C {lab_pin.sym} 600 1950 0 0 {name=l149 sig_type=std_logic lab=M}
C {lab_pin.sym} 640 1980 0 1 {name=l150 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 640 1950 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {MAO: K path pair, M side} 560 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1950 0 0 {name=MBO l=1u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1920 0 1 {name=l152 sig_type=std_logic lab=STO}
C {lab_pin.sym} 920 1950 0 0 {name=l153 sig_type=std_logic lab=MLP}
C {lab_pin.sym} 960 1980 0 1 {name=l154 sig_type=std_logic lab=V2}
C {lab_pin.sym} 960 1950 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {MBO: K path pair, MLP side} 880 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1950 0 0 {name=MNA2 l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1920 0 1 {name=l156 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 1240 1950 0 0 {name=l157 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 1280 1980 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1950 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {MNA2: K path load diode, 48 times MV2's W/L
for 48 times its current} 1200 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 1950 0 0 {name=MNB2 l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 1920 0 1 {name=l160 sig_type=std_logic lab=V2}
C {lab_pin.sym} 1560 1950 0 0 {name=l161 sig_type=std_logic lab=DA2}
C {lab_pin.sym} 1600 1980 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 1950 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {MNB2: K path load mirror} 1520 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1950 0 0 {name=MCV2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1920 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1880 1950 0 0 {name=l165 sig_type=std_logic lab=BP}
C {lab_pin.sym} 1920 1980 0 1 {name=l166 sig_type=std_logic lab=V2}
C {lab_pin.sym} 1920 1950 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {MCV2: K path quiescent current, equal to MC2} 1840 1995 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2210 0 0 {name=MV2 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2180 0 1 {name=l168 sig_type=std_logic lab=V2}
C {lab_pin.sym} 280 2210 0 0 {name=l169 sig_type=std_logic lab=V2}
C {lab_pin.sym} 320 2240 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2210 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {MV2: K path output mirror input} 240 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2210 0 0 {name=MO2 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2180 0 1 {name=l172 sig_type=std_logic lab=XO}
C {lab_pin.sym} 600 2210 0 0 {name=l173 sig_type=std_logic lab=V2}
C {lab_pin.sym} 640 2240 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2210 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {MO2: K path output into XO: sinks more as M
rises} 560 2255 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2210 0 0 {name=MC2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2180 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 2210 0 0 {name=l177 sig_type=std_logic lab=BP}
C {lab_pin.sym} 960 2240 0 1 {name=l178 sig_type=std_logic lab=XO}
C {lab_pin.sym} 960 2210 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {MC2: K path output source, equal to MCV2} 880 2255 0 0 0.16 0.16 {}
C {capa.sym} 1260 2210 0 0 {name=CWXI m=1 value=50f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1260 2180 0 0 {name=l180 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1260 2240 0 0 {name=l181 sig_type=std_logic lab=VSS}
T {CWXI: wire load estimate, XI to the pad and
the other blocks; remove once drawn} 1200 2255 0 0 0.16 0.16 {}
C {capa.sym} 1580 2210 0 0 {name=CWXO m=1 value=50f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1580 2180 0 0 {name=l182 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1580 2240 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {CWXO: wire load estimate, XO; remove once
drawn} 1520 2255 0 0 0.16 0.16 {}
C {capa.sym} 1900 2210 0 0 {name=CWIB m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1900 2180 0 0 {name=l184 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1900 2240 0 0 {name=l185 sig_type=std_logic lab=VSS}
T {CWIB: wire load estimate, IBP from ek_reg;
remove once drawn} 1840 2255 0 0 0.16 0.16 {}
