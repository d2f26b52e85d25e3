* ermkick: fast-restart Pierce crystal oscillator macro for IHP SG13G2, top level (hand-written).
*
* Leaves (xschem schematics, netlists in netlist/ from 'make netlist'): ek_amp, ek_reg, ek_ring,
* ek_drv, ek_sq. Logic: ek_ctrl (rtl/ek_ctrl.sv) through ngspice's d_cosim, wrapper
* netlist/ek_ctrl.spice. Ports and signals between blocks: "ermkick blocks and their ports".
* Benches include the leaves' netlists, the wrapper and this file; the crystal, its pads and the
* CLK load are the bench's.
*
* ermkick_core holds the analog blocks with the logic's signals as ports, so a steady run can drive
* them with static levels and no logic; ermkick adds ek_ctrl.
*
* VDD_DRV and VDD_RING are ek_drv's and ek_ring's supplies, joined to VDD through zero-volt
* sources that are current probes (a short in the circuit), so benches can read the driver's and
* the ring's share of the supply current (design review R4: the driver draws nothing in RUN).
* VPIB is the same kind of probe between ek_reg's bias output and ek_amp's bias input.
.subckt ermkick_core VDD VSS XI XO CLK XCLK READY RANGE RCNT AMP_OK
+ EN_RING EN_DRV EN_AMP HOLD RESTORE DAMP
+ TC[30] TC[29] TC[28] TC[27] TC[26] TC[25] TC[24] TC[23] TC[22] TC[21] TC[20] TC[19] TC[18] TC[17] TC[16] TC[15] TC[14] TC[13] TC[12] TC[11] TC[10] TC[9] TC[8] TC[7] TC[6] TC[5] TC[4] TC[3] TC[2] TC[1] TC[0]
+ TF[6] TF[5] TF[4] TF[3] TF[2] TF[1] TF[0]

* the crystal's sustaining amplifier: Pierce, C1/C2, RANGE step, damper, RESTORE
xamp XI XO VDD VSS IBP_AMP EN_AMP RESTORE DAMP RANGE ek_amp
VPIB IBP IBP_AMP 0

* amplitude regulator and reference: IB into IBP, IREF to the ring, AMP_OK to the logic
xreg VDD VSS XI EN_AMP HOLD RESTORE EN_RING RANGE IBP IREF AMP_OK ek_reg

* injection oscillator: five-stage starved ring on its own rail, coarse + fine trim
xring VDD_RING VSS EN_RING RANGE IREF TC[30] TC[29] TC[28] TC[27] TC[26] TC[25] TC[24] TC[23] TC[22] TC[21] TC[20] TC[19] TC[18] TC[17] TC[16] TC[15] TC[14] TC[13] TC[12] TC[11] TC[10] TC[9] TC[8] TC[7] TC[6] TC[5] TC[4] TC[3] TC[2] TC[1] TC[0]
+ TF[6] TF[5] TF[4] TF[3] TF[2] TF[1] TF[0] RINJ RCNT ek_ring
VPRING VDD VDD_RING 0

* injection driver: RINJ on XO and its inverse on XI, rail to rail, tri-state outside INJECT
xdrv VDD_DRV VSS EN_DRV EN_AMP RINJ XI XO ek_drv
VPDRV VDD VDD_DRV 0

* output squarer: XCLK to the logic, CLK to the pin once READY
xsq VDD VSS EN_AMP XI XCLK CLK READY ek_sq
.ends ermkick_core

.subckt ermkick VDD VSS XI XO CLK READY ASLEEP TRIM_OK SLEEP RSTN RANGE NINJ[8] NINJ[7] NINJ[6] NINJ[5] NINJ[4] NINJ[3] NINJ[2] NINJ[1] NINJ[0]
+ TRIM_WE TRIM_IN[11] TRIM_IN[10] TRIM_IN[9] TRIM_IN[8] TRIM_IN[7] TRIM_IN[6] TRIM_IN[5] TRIM_IN[4] TRIM_IN[3] TRIM_IN[2] TRIM_IN[1] TRIM_IN[0]

xcore VDD VSS XI XO CLK XCLK READY RANGE RCNT AMP_OK EN_RING EN_DRV EN_AMP HOLD RESTORE DAMP
+ TC[30] TC[29] TC[28] TC[27] TC[26] TC[25] TC[24] TC[23] TC[22] TC[21] TC[20] TC[19] TC[18] TC[17] TC[16] TC[15] TC[14] TC[13] TC[12] TC[11] TC[10] TC[9] TC[8] TC[7] TC[6] TC[5] TC[4] TC[3] TC[2] TC[1] TC[0]
+ TF[6] TF[5] TF[4] TF[3] TF[2] TF[1] TF[0] ermkick_core

* logic: wake, injection count, restore, run (CAL and DAMP not built yet)
xctrl VDD VSS SLEEP RSTN RANGE NINJ[8] NINJ[7] NINJ[6] NINJ[5] NINJ[4] NINJ[3] NINJ[2] NINJ[1] NINJ[0]
+ TRIM_WE TRIM_IN[11] TRIM_IN[10] TRIM_IN[9] TRIM_IN[8] TRIM_IN[7] TRIM_IN[6] TRIM_IN[5] TRIM_IN[4] TRIM_IN[3] TRIM_IN[2] TRIM_IN[1] TRIM_IN[0]
+ RCNT XCLK AMP_OK READY ASLEEP TRIM_OK EN_RING EN_DRV EN_AMP HOLD RESTORE DAMP
+ TC[30] TC[29] TC[28] TC[27] TC[26] TC[25] TC[24] TC[23] TC[22] TC[21] TC[20] TC[19] TC[18] TC[17] TC[16] TC[15] TC[14] TC[13] TC[12] TC[11] TC[10] TC[9] TC[8] TC[7] TC[6] TC[5] TC[4] TC[3] TC[2] TC[1] TC[0]
+ TF[6] TF[5] TF[4] TF[3] TF[2] TF[1] TF[0] ek_ctrl
.ends ermkick
