* supply.sp: bench supply and logic-input sources for ermkick
*
* The power-management chip's regulator feeds VDD through 1 ohm (its output impedance and the
* wiring to the macro); the chip's own decoupling at the macro is a 100 pF cap_cmim. The wiring's
* inductance is left out: with the decoupling it rings near 500 MHz, which trapezoidal
* integration at a crystal's step cannot follow ('timestep too small' on its inner node).
* Every bench powers the macro through ek_vdd. Its current probe is the source's own current,
* so i(v<name>) still reads the macro's supply current; the decoupling's charge counts once it
* has settled (start each record after the operating point).
*
* Pins: SRC (the ideal source's node), VDD (the macro's supply pin), VSS.

.subckt ek_vdd SRC VDD VSS
Rs    SRC  VDD  1              $ regulator output impedance and wiring
XCdec VDD  VSS  cap_cmim w=258.2u l=258.2u m=1   $ 100 pF on-chip decoupling at 1.5 fF/um^2
.ends ek_vdd

* A logic input of the macro: an ideal level through 1 kohm (the driving gate's output
* resistance), with the bench's edges given 1 ns in the source's PWL or PULSE.
.subckt ek_in SRC PIN
Rd    SRC  PIN  1k
.ends ek_in
