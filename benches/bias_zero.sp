* bias_zero.sp: ek_reg reference core started from its zero-current state
*
* The core's gate lines are forced to the zero-current state (NB at VSS, PB at VDD, NR at VSS)
* at t = 0 with every enable low, and the supply is applied at once through the bench supply.
* Without its start-up device the core stays dead at ss_cold (0.3 mV across RREF), so this deck
* shows the start-up device at work where the slow ramp of bias_start does not:
*   zero_core_mv = V(NR) at 200 us, about 100 mV running

.include supply.sp

vsup  vsrc 0 {vdd}
xsup  vsrc vdd 0 ek_vdd
vlow  low 0 0
xin1  low en      ek_in
xin2  low hold    ek_in
xin3  low restore ek_in
xin4  low enring  ek_in
xin5  low range   ek_in
xreg  vdd 0 xi en hold restore enring range ibp iref aok ek_reg
xamp  xi xo vdd 0 ibp en restore low range ek_amp
rxi   xi 0 1T
rxo   xo 0 1T
rir   vdd iref 10meg

.ic v(xreg.nb)=0 v(xreg.pb)={vdd} v(xreg.nr)=0
.option method=gear reltol=1e-4
.tran 0.1u 200u 0 0.2u uic

.control
set num_threads=1
run
meas tran v200 find v(xreg.nr) at=200u
let zero_core_mv = v200 * 1000
print zero_core_mv
.endc

.end
