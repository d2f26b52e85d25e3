* bias_start.sp: ek_reg reference core start-up from a VDD ramp
*
* VDD ramps from 0 V to the corner's supply in 10 us with every enable low (sleep), through the
* bench supply (1 ohm, 100 pF on chip). The reference current is read as the voltage across the
* core's resistor RREF (node NR), which is the core current times a constant resistance:
*   iref_ratio = V(NR) at 110 us / max(V(NR) at 210 us, 10 mV)
* The running core holds about 100 mV on RREF. A core that stays in its zero-current state
* holds microvolts at both instants and gives about 0. core_mv, V(NR) at 210 us, is printed
* beside it. IREF is gated by EN_RING, so the ring's input carries no current here.

.include supply.sp

.param tramp = 10u

* supply ramp and the enables, every one low through its driver's 1 kohm
vsup  vsrc 0 pwl(0 0 {tramp} {vdd})
xsup  vsrc vdd 0 ek_vdd
vlow  low  0 0
xin1  low en      ek_in
xin2  low hold    ek_in
xin3  low restore ek_in
xin4  low enring  ek_in
xin5  low range   ek_in

* regulator, its bias sink into ek_amp's diode, IREF into ek_ring
xreg  vdd 0 xi en hold restore enring range ibp iref aok ek_reg
xamp  xi xo vdd 0 ibp en restore low range ek_amp
xring vdd 0 enring range iref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 rinj rcnt ek_ring
xdrv  vdd 0 enring en rinj xi xo ek_drv
rxi   xi 0 1T
rxo   xo 0 1T

.option method=gear reltol=1e-4
.tran 0.1u 210u 0 0.2u

.control
set num_threads=1
run
meas tran v110 find v(xreg.nr) at=110u
meas tran v210 find v(xreg.nr) at=210u
if v210 > 0
  let iref_ratio = v110 / (v210 > 0.01 ? v210 : 0.01)
else
  let iref_ratio = 0
end
let core_mv = v210 * 1000
print iref_ratio core_mv
.endc

.end
