* ermkick bench crystals: the four crystal models of the specification (bench only, not part of the macro)
*
* Specification, "Definitions", "Crystal bench model": motional R_m, L_m = Q*R_m/omega_s,
* C_m = 1/(omega_s^2*L_m), series resonance f_s exactly 10.000 or 50.000 MHz, shunt C_0 = 2 pF,
* and 1 pF of pad and board capacitance on each pin to VSS. The load C_L (5 or 4 pF, pads and
* macro included) is not in this file: the macro (or a bench) supplies it.
*
*   crystal        f_s         Q        R_m    L_m          C_m
*   xtal_10m_r10   10.000 MHz  100,000  10 ohm 15.915 mH    15.915 fF
*   xtal_10m_r40   10.000 MHz  100,000  40 ohm 63.662 mH     3.979 fF
*   xtal_50m_r10   50.000 MHz   30,000  10 ohm  0.9549 mH   10.610 fF
*   xtal_50m_r30   50.000 MHz   30,000  30 ohm  2.8648 mH    3.537 fF
*
* Pins: A B VSS. The motional branch runs A -Lm- m1 -Cm- m2 -Rm- B; probe it as
* i(l.<inst>.x1.lm) (with .save) or v(<inst>.x1.m1, <inst>.x1.m2) for the C_m voltage.
*
* Initial state (parameter im0, in A, default 0):
*   im0 is the motional current at t = 0, flowing A -> Lm -> Cm -> Rm -> B (it leaves the crystal
*   at pin B and charges B's side positive first). It is set by the current source Iim0 across Lm:
*   in the operating point an inductor is a short, so Iim0's current circulates through Lm alone,
*   and the transient starts with i(Lm) = im0; Iim0 then falls to zero within tic (default 1 ps),
*   leaving the current in the motional branch. This needs no 'uic', so the transistors around
*   the crystal still get their operating point. C_m holds the DC difference of its pins from the
*   operating point, as a crystal that sat at that bias: its AC charge is zero (in power-down the
*   damper ties XI to XO, so that difference is zero).
*   - Wake from an empty crystal: im0 = 0.
*   - Run started near steady state: im0 = the steady peak motional current. The run then starts
*     at the phase where the C_m voltage and the pins' AC voltages cross zero (the motional
*     current's peak), which is where an operating point leaves them. With equal loads on the
*     pins the steady peak motional current is about omega*(C_pin + 2*C_0)*V_XI,peak, C_pin being a
*     pin's whole capacitance to VSS (pad included): 0.88 mA/V at 10 MHz with 10 pF a pin, so
*     142 uA for 0.32 Vpp (measured with an ideal amplifier).
*   With 'uic' (no operating point) the element values ic= apply instead: Lm starts at im0 (and
*   Iim0 carries im0 at t = 0, so Cm sees none until it falls) and Cm at vcm0. No ermkick bench
*   uses uic.
*
* Integration: .option method=trap reltol=1e-3 chgtol=1e-13 and a maximum step of T/100 in every bench that holds one of
* these crystals; Gear-2 at T/100 turns a Q of 1e5 into 7,500 (crystal ring-down bench).

.subckt xtal A B VSS fs=10e6 rm=10 q=100e3 c0=2p cpad=1p im0=0 vcm0=0 tic=1p
.param ws = {2*3.141592653589793*fs}  $ omega_s = 2*pi*f_s
.param lm = {q*rm/ws}                  $ L_m = Q*R_m/omega_s
.param cm = {1/(ws*ws*lm)}             $ C_m = 1/(omega_s^2*L_m), so f_s = 1/(2*pi*sqrt(L_m*C_m))
Lm   A   m1  {lm} ic={im0}             $ motional inductance
Cm   m1  m2  {cm} ic={vcm0}            $ motional capacitance
Rm   m2  B   {rm}                      $ motional resistance (ESR at f_s)
C0   A   B   {c0}                      $ shunt capacitance, 2 pF (common small SMD crystal)
Cpa  A   VSS {cpad}                    $ pad and board capacitance of pin A
Cpb  B   VSS {cpad}                    $ pad and board capacitance of pin B
Iim0 m1  A   PWL(0 {im0} {tic} 0)      $ sets i(Lm) = im0 in the operating point, zero after tic
.ends xtal

* 10 MHz range: Q = 100,000
.subckt xtal_10m_r10 A B VSS im0=0
X1 A B VSS xtal fs=10.000e6 rm=10 q=100e3 im0={im0}  $ L_m = 1e5*10/(2*pi*1e7) = 15.915 mH, C_m = 15.915 fF
.ends xtal_10m_r10

.subckt xtal_10m_r40 A B VSS im0=0
X1 A B VSS xtal fs=10.000e6 rm=40 q=100e3 im0={im0}  $ L_m = 1e5*40/(2*pi*1e7) = 63.662 mH, C_m = 3.979 fF
.ends xtal_10m_r40

* 50 MHz range: Q = 30,000
.subckt xtal_50m_r10 A B VSS im0=0
X1 A B VSS xtal fs=50.000e6 rm=10 q=30e3 im0={im0}   $ L_m = 3e4*10/(2*pi*5e7) = 0.9549 mH, C_m = 10.610 fF
.ends xtal_50m_r10

.subckt xtal_50m_r30 A B VSS im0=0
X1 A B VSS xtal fs=50.000e6 rm=30 q=30e3 im0={im0}   $ L_m = 3e4*30/(2*pi*5e7) = 2.8648 mH, C_m = 3.537 fF
.ends xtal_50m_r30
