* sleep.sp: ermkick supply power in power-down
* ------------------------------------------------------------------------------------------
.include $ROOT/netlist/ermkick.spice
.include $ROOT/benches/supply.sp
.include $ROOT/benches/xtal.sp

* supply, crystal and CLK load
vsrc src 0 {vdd}
xsup src vdd 0 ek_vdd
xx xi xo 0 xtal fs=10e6 rm=40 q=100e3
ccl clk 0 50f

* the logic's outputs in power-down: every enable low, the damper on, a loaded trim
vlow low_src 0 0
vhigh high_src 0 {vdd}
xen_amp  low_src  en_amp  ek_in
xhold    low_src  hold    ek_in
xrestore low_src  restore ek_in
xdamp    high_src damp    ek_in
xen_ring low_src  en_ring ek_in
xen_drv  low_src  en_drv  ek_in
xready   low_src  ready   ek_in
xrange   low_src  range   ek_in
xtc0  high_src tc[0]  ek_in
xtc1  high_src tc[1]  ek_in
xtc2  high_src tc[2]  ek_in
xtc3  high_src tc[3]  ek_in
xtc4  high_src tc[4]  ek_in
xtc5  high_src tc[5]  ek_in
xtc6  high_src tc[6]  ek_in
xtc7  high_src tc[7]  ek_in
xtc8  high_src tc[8]  ek_in
xtc9  high_src tc[9]  ek_in
xtc10 high_src tc[10] ek_in
xtc11 high_src tc[11] ek_in
xtc12 high_src tc[12] ek_in
xtc13 high_src tc[13] ek_in
xtc14 high_src tc[14] ek_in
xtc15 high_src tc[15] ek_in
xtc16 low_src  tc[16] ek_in
xtc17 low_src  tc[17] ek_in
xtc18 low_src  tc[18] ek_in
xtc19 low_src  tc[19] ek_in
xtc20 low_src  tc[20] ek_in
xtc21 low_src  tc[21] ek_in
xtc22 low_src  tc[22] ek_in
xtc23 low_src  tc[23] ek_in
xtc24 low_src  tc[24] ek_in
xtc25 low_src  tc[25] ek_in
xtc26 low_src  tc[26] ek_in
xtc27 low_src  tc[27] ek_in
xtc28 low_src  tc[28] ek_in
xtc29 low_src  tc[29] ek_in
xtc30 low_src  tc[30] ek_in
xtf0  low_src  tf[0]  ek_in
xtf1  low_src  tf[1]  ek_in
xtf2  low_src  tf[2]  ek_in
xtf3  low_src  tf[3]  ek_in
xtf4  low_src  tf[4]  ek_in
xtf5  low_src  tf[5]  ek_in
xtf6  high_src tf[6]  ek_in

xcore vdd 0 xi xo clk xclk ready range rcnt amp_ok en_ring en_drv en_amp hold restore damp
+ tc[30] tc[29] tc[28] tc[27] tc[26] tc[25] tc[24] tc[23] tc[22] tc[21] tc[20] tc[19] tc[18]
+ tc[17] tc[16] tc[15] tc[14] tc[13] tc[12] tc[11] tc[10] tc[9] tc[8] tc[7] tc[6] tc[5] tc[4]
+ tc[3] tc[2] tc[1] tc[0] tf[6] tf[5] tf[4] tf[3] tf[2] tf[1] tf[0] ermkick_core

* The operating point can leave a latch or a reference core anywhere, so the current is the
* mean over 150 to 200 us of a transient, after the decoupling and every node have settled.
.control
tran 0.5u 200u
meas tran isrc avg i(vsrc) from=150u to=200u
meas tran isrc_a avg i(vsrc) from=100u to=150u
meas tran vsup avg v(src) from=150u to=200u
let sleep_uw = -isrc * vsup * 1e6
let sleep_settle_pct = 100 * (isrc / isrc_a - 1)
print sleep_uw sleep_settle_pct
.endc
.end
