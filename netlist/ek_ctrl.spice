* ek_ctrl: the logic of ermkick in ngspice, through XSPICE d_cosim running Icarus Verilog.
*
* The logic is the SystemVerilog module ek_ctrl (rtl/ek_ctrl.sv), compiled by 'make rtl' into
* $ROOT/build/rtl/ek_ctrl.vvp. That name is a token, not an ngspice variable: ngspice lowers the
* case of a path in sim_args, so every run names the file by its bare name, ek_ctrl.vvp, in its
* working folder:
* - a bench script (eklib.ctrl_wrapper) links the compiled file into its run folder and writes
*   this wrapper there with the token replaced;
* - decks run by hand include build/rtl/ek_ctrl.spice, which 'make rtl' writes from this file
*   with the token replaced, and run from build/rtl.
* Without the replacement Icarus finds no file: d_cosim then warns "mismatched XSPICE/co-simulator
* input counts: 28/0" and every output stays low.
*
* Ports: the order of "ermkick blocks and their ports", bus bits most significant first. Port names
* carry no brackets, and no port node reaches an XSPICE line: a subcircuit port is replaced by the
* caller's node name inside the instance lines, and a name such as TC[30] then reads as a vector
* within a vector ("Arrays of arrays not allowed"). Each port therefore meets the bridges through
* a 1 ohm resistor on its own node a_<port>.
*
* Bridges and delays: inputs switch at VDD/2 ({vdd}/2); outputs swing 0 to {vdd}, with the deck's
* vdd parameter. XSPICE bridges and d_cosim default to 1 ns each, 5 % of a 50 MHz ring period, and
* 3 ns in series would move EN_DRV 0.15 of a period towards RINJ's rising edge. Here each stage
* takes 50 ps: input bridge 50 ps, logic output 50 ps, output ramps 50 ps (0 to VDD), about 125 ps
* from an input crossing to an output at VDD/2, plus the time from the crossing to the analog time
* point at which the input bridge sees it (225 ps in all in the smoke test ctrl_cosim, 0.5 ns
* input ramps, 1 ns maximum step); a standard flop's clock-to-output delay at 1.2 V is of that
* order. EN_DRV changes 0.2 of a ring period after RINJ falls plus this delay, and RINJ rises 0.3
* of a period after that (6 ns at 50 MHz): the margin is over 25 times the delay.
* VSS: the bridges refer to node 0; every bench has VSS at 0. VDD: the output level is the vdd
* parameter, not the node; the port is kept for the top's connection and for a gate netlist later.
.subckt ek_ctrl VDD VSS
+ SLEEP RSTN RANGE
+ NINJ8 NINJ7 NINJ6 NINJ5 NINJ4 NINJ3 NINJ2 NINJ1 NINJ0
+ TRIM_WE
+ TRIM_IN11 TRIM_IN10 TRIM_IN9 TRIM_IN8 TRIM_IN7 TRIM_IN6 TRIM_IN5 TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0
+ RCNT XCLK AMP_OK
+ READY ASLEEP TRIM_OK EN_RING EN_DRV EN_AMP HOLD RESTORE DAMP
+ TC30 TC29 TC28 TC27 TC26 TC25 TC24 TC23 TC22 TC21 TC20 TC19 TC18 TC17 TC16 TC15 TC14 TC13 TC12 TC11 TC10 TC9 TC8 TC7 TC6 TC5 TC4 TC3 TC2 TC1 TC0
+ TF6 TF5 TF4 TF3 TF2 TF1 TF0

* inputs: 1 ohm each, no current (an adc_bridge input draws none)
R_SLEEP SLEEP a_SLEEP 1
R_RSTN RSTN a_RSTN 1
R_RANGE RANGE a_RANGE 1
R_NINJ8 NINJ8 a_NINJ8 1
R_NINJ7 NINJ7 a_NINJ7 1
R_NINJ6 NINJ6 a_NINJ6 1
R_NINJ5 NINJ5 a_NINJ5 1
R_NINJ4 NINJ4 a_NINJ4 1
R_NINJ3 NINJ3 a_NINJ3 1
R_NINJ2 NINJ2 a_NINJ2 1
R_NINJ1 NINJ1 a_NINJ1 1
R_NINJ0 NINJ0 a_NINJ0 1
R_TRIM_WE TRIM_WE a_TRIM_WE 1
R_TRIM_IN11 TRIM_IN11 a_TRIM_IN11 1
R_TRIM_IN10 TRIM_IN10 a_TRIM_IN10 1
R_TRIM_IN9 TRIM_IN9 a_TRIM_IN9 1
R_TRIM_IN8 TRIM_IN8 a_TRIM_IN8 1
R_TRIM_IN7 TRIM_IN7 a_TRIM_IN7 1
R_TRIM_IN6 TRIM_IN6 a_TRIM_IN6 1
R_TRIM_IN5 TRIM_IN5 a_TRIM_IN5 1
R_TRIM_IN4 TRIM_IN4 a_TRIM_IN4 1
R_TRIM_IN3 TRIM_IN3 a_TRIM_IN3 1
R_TRIM_IN2 TRIM_IN2 a_TRIM_IN2 1
R_TRIM_IN1 TRIM_IN1 a_TRIM_IN1 1
R_TRIM_IN0 TRIM_IN0 a_TRIM_IN0 1
R_RCNT RCNT a_RCNT 1
R_XCLK XCLK a_XCLK 1
R_AMP_OK AMP_OK a_AMP_OK 1

A_in
+ [ a_SLEEP a_RSTN a_RANGE a_NINJ8 a_NINJ7 a_NINJ6 a_NINJ5 a_NINJ4 a_NINJ3 a_NINJ2 a_NINJ1 a_NINJ0
+ a_TRIM_WE a_TRIM_IN11 a_TRIM_IN10 a_TRIM_IN9 a_TRIM_IN8 a_TRIM_IN7 a_TRIM_IN6 a_TRIM_IN5
+ a_TRIM_IN4 a_TRIM_IN3 a_TRIM_IN2 a_TRIM_IN1 a_TRIM_IN0 a_RCNT a_XCLK a_AMP_OK ]
+ [ d_SLEEP d_RSTN d_RANGE d_NINJ8 d_NINJ7 d_NINJ6 d_NINJ5 d_NINJ4 d_NINJ3 d_NINJ2 d_NINJ1 d_NINJ0
+ d_TRIM_WE d_TRIM_IN11 d_TRIM_IN10 d_TRIM_IN9 d_TRIM_IN8 d_TRIM_IN7 d_TRIM_IN6 d_TRIM_IN5
+ d_TRIM_IN4 d_TRIM_IN3 d_TRIM_IN2 d_TRIM_IN1 d_TRIM_IN0 d_RCNT d_XCLK d_AMP_OK ]
+ ek_ctrl_adc
A_logic
+ [ d_SLEEP d_RSTN d_RANGE d_NINJ8 d_NINJ7 d_NINJ6 d_NINJ5 d_NINJ4 d_NINJ3 d_NINJ2 d_NINJ1 d_NINJ0
+ d_TRIM_WE d_TRIM_IN11 d_TRIM_IN10 d_TRIM_IN9 d_TRIM_IN8 d_TRIM_IN7 d_TRIM_IN6 d_TRIM_IN5
+ d_TRIM_IN4 d_TRIM_IN3 d_TRIM_IN2 d_TRIM_IN1 d_TRIM_IN0 d_RCNT d_XCLK d_AMP_OK ]
+ [ q_READY q_ASLEEP q_TRIM_OK q_EN_RING q_EN_DRV q_EN_AMP q_HOLD q_RESTORE q_DAMP q_TC30 q_TC29
+ q_TC28 q_TC27 q_TC26 q_TC25 q_TC24 q_TC23 q_TC22 q_TC21 q_TC20 q_TC19 q_TC18 q_TC17 q_TC16 q_TC15
+ q_TC14 q_TC13 q_TC12 q_TC11 q_TC10 q_TC9 q_TC8 q_TC7 q_TC6 q_TC5 q_TC4 q_TC3 q_TC2 q_TC1 q_TC0
+ q_TF6 q_TF5 q_TF4 q_TF3 q_TF2 q_TF1 q_TF0 ]
+ ek_ctrl_logic
A_out
+ [ q_READY q_ASLEEP q_TRIM_OK q_EN_RING q_EN_DRV q_EN_AMP q_HOLD q_RESTORE q_DAMP q_TC30 q_TC29
+ q_TC28 q_TC27 q_TC26 q_TC25 q_TC24 q_TC23 q_TC22 q_TC21 q_TC20 q_TC19 q_TC18 q_TC17 q_TC16 q_TC15
+ q_TC14 q_TC13 q_TC12 q_TC11 q_TC10 q_TC9 q_TC8 q_TC7 q_TC6 q_TC5 q_TC4 q_TC3 q_TC2 q_TC1 q_TC0
+ q_TF6 q_TF5 q_TF4 q_TF3 q_TF2 q_TF1 q_TF0 ]
+ [ a_READY a_ASLEEP a_TRIM_OK a_EN_RING a_EN_DRV a_EN_AMP a_HOLD a_RESTORE a_DAMP a_TC30 a_TC29
+ a_TC28 a_TC27 a_TC26 a_TC25 a_TC24 a_TC23 a_TC22 a_TC21 a_TC20 a_TC19 a_TC18 a_TC17 a_TC16 a_TC15
+ a_TC14 a_TC13 a_TC12 a_TC11 a_TC10 a_TC9 a_TC8 a_TC7 a_TC6 a_TC5 a_TC4 a_TC3 a_TC2 a_TC1 a_TC0
+ a_TF6 a_TF5 a_TF4 a_TF3 a_TF2 a_TF1 a_TF0 ]
+ ek_ctrl_dac

* outputs: 1 ohm each after the ideal bridge output, 1 uV at the 1 uA a gate load draws
R_READY a_READY READY 1
R_ASLEEP a_ASLEEP ASLEEP 1
R_TRIM_OK a_TRIM_OK TRIM_OK 1
R_EN_RING a_EN_RING EN_RING 1
R_EN_DRV a_EN_DRV EN_DRV 1
R_EN_AMP a_EN_AMP EN_AMP 1
R_HOLD a_HOLD HOLD 1
R_RESTORE a_RESTORE RESTORE 1
R_DAMP a_DAMP DAMP 1
R_TC30 a_TC30 TC30 1
R_TC29 a_TC29 TC29 1
R_TC28 a_TC28 TC28 1
R_TC27 a_TC27 TC27 1
R_TC26 a_TC26 TC26 1
R_TC25 a_TC25 TC25 1
R_TC24 a_TC24 TC24 1
R_TC23 a_TC23 TC23 1
R_TC22 a_TC22 TC22 1
R_TC21 a_TC21 TC21 1
R_TC20 a_TC20 TC20 1
R_TC19 a_TC19 TC19 1
R_TC18 a_TC18 TC18 1
R_TC17 a_TC17 TC17 1
R_TC16 a_TC16 TC16 1
R_TC15 a_TC15 TC15 1
R_TC14 a_TC14 TC14 1
R_TC13 a_TC13 TC13 1
R_TC12 a_TC12 TC12 1
R_TC11 a_TC11 TC11 1
R_TC10 a_TC10 TC10 1
R_TC9 a_TC9 TC9 1
R_TC8 a_TC8 TC8 1
R_TC7 a_TC7 TC7 1
R_TC6 a_TC6 TC6 1
R_TC5 a_TC5 TC5 1
R_TC4 a_TC4 TC4 1
R_TC3 a_TC3 TC3 1
R_TC2 a_TC2 TC2 1
R_TC1 a_TC1 TC1 1
R_TC0 a_TC0 TC0 1
R_TF6 a_TF6 TF6 1
R_TF5 a_TF5 TF5 1
R_TF4 a_TF4 TF4 1
R_TF3 a_TF3 TF3 1
R_TF2 a_TF2 TF2 1
R_TF1 a_TF1 TF1 1
R_TF0 a_TF0 TF0 1

.model ek_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model ek_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ek_ctrl.vvp"] delay=50p
.model ek_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.ends ek_ctrl
