* reg_sleep.sp: sleep power of ek_reg and of the analog core, every enable low
*
* Two circuits, each on its own bench supply (1 ohm, 100 pF on chip): ek_reg with the blocks on
* its IBP and IREF ports (ek_amp, ek_ring, ek_drv, all disabled), its VDD pin behind the probe
* vpreg; and ermkick_core with the 10 MHz 40 ohm crystal, every logic signal low (ASLEEP).
* Powers are VDD times the mean supply current over 20 to 40 us of a transient, after the
* operating point's charges have settled:
*   reg_sleep_uw   = VDD * mean(i(vpreg))
*   core_sleep_uw  = VDD * mean(-i(vsupc))
* core_sleep_uw holds every analog block and is printed for the macro's budget (0.5 uW at tt).

.include supply.sp
.include ../netlist/ermkick.spice
.include xtal.sp

* ek_reg and its neighbours
vsupr vsrcr 0 {vdd}
xsupr vsrcr vddb 0 ek_vdd
vpreg vddb vddr 0
vlow  low 0 0
xreg  vddr 0 xi en hold restore enring range ibp iref aok ek_reg
xamp  xi xo vddb 0 ibp en restore low range ek_amp
xring vddb 0 enring range iref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 rinj rcnt ek_ring
xdrv  vddb 0 enring en rinj xi xo ek_drv
xx1   xi xo 0 xtal_10m_r40
xin1  low en      ek_in
xin2  low hold    ek_in
xin3  low restore ek_in
xin4  low enring  ek_in
xin5  low range   ek_in

* the analog core asleep
vsupc vsrcc 0 {vdd}
xsupc vsrcc vddc 0 ek_vdd
xcore vddc 0 cxi cxo clk xclk 0 0 rcntc aokc 0 0 0 0 0 0
+     0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+     0 0 0 0 0 0 0 ermkick_core
xx2   cxi cxo 0 xtal_10m_r40
cclk  clk 0 50f

.option method=gear reltol=1e-4
.tran 0.1u 40u 0 0.2u

.control
set num_threads=1
run
meas tran ireg avg i(vpreg) from=20u to=40u
meas tran icore avg i(vsupc) from=20u to=40u
meas tran vsup avg v(vsrcr) from=20u to=40u
let reg_sleep_uw = ireg * vsup * 1e6
let core_sleep_uw = -icore * vsup * 1e6
print reg_sleep_uw core_sleep_uw
.endc

.end
