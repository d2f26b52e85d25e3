ek_ctrl through d_cosim: EN_DRV high for exactly NINJ ring cycles (smoke test of the wrapper)
* Run after 'make rtl', from build/rtl: 'make rtl-cosim' (cd build/rtl; ngspice -b ROOT/benches/ctrl_cosim.sp).
* It needs no .spiceinit of its own (ngspice's spinit loads the XSPICE code models). It includes
* build/rtl/ek_ctrl.spice, the wrapper naming the compiled logic ek_ctrl.vvp in the run's folder.
*
* Stimulus: reset until 0.1 us, trim 0x840 loaded at 0.2 us (TRIM_OK), SLEEP low at 1 us (wake),
* AMP_OK high at 29 us, SLEEP high at 31 us (power down). NINJ = 229 (10 MHz, 40 ohm crystal).
* RINJ and RCNT are free-running 10 MHz pulses, RCNT 0.2 of a period after RINJ: the logic
* ignores RCNT outside the wake. XCLK is a 10 MHz pulse 123 ppm off the ring.
* The nodes of the buses carry brackets, as in the top: the wrapper must take them.
*
* Figures: ninj_seen (RINJ pulses passed while EN_DRV is high, from the area of RINJ AND EN_DRV
* over half a ring period), drv_cycles (EN_DRV's high time in ring periods), restore_cycles,
* drv_lag_ns (EN_DRV's rising edge after RCNT's falling edge: the bridges' and logic's delay),
* wake_lag_ns (EN_RING after SLEEP falls), coarse and fine (the trim lines at the end), and the
* power-down outputs at the end. Each is checked; any failure exits with status 1.

.param vdd=1.2
.param tring=100n
.include ../build/rtl/ek_ctrl.spice

Vdd vdd 0 {vdd}
Vsleep sleep 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0 31u 0 31.0005u {vdd})
Vrstn rstn 0 pwl(0 0 0.1u 0 0.1005u {vdd})
Vtwe trim_we 0 pwl(0 0 0.2u 0 0.2005u {vdd} 0.3u {vdd} 0.3005u 0)
Vamp amp_ok 0 pwl(0 0 29u 0 29.0005u {vdd})
Vrinj rinj 0 pulse(0 {vdd} 0 0.5n 0.5n {tring/2-0.5n} {tring})
Vrcnt rcnt 0 pulse(0 {vdd} {0.2*tring} 0.5n 0.5n {tring/2-0.5n} {tring})
Vxclk xclk 0 pulse(0 {vdd} 3n 0.5n 0.5n 49.5n 100.0123n)

* NINJ = 229 = 0 1110 0101
Vn8 ninj[8] 0 0
Vn7 ninj[7] 0 {vdd}
Vn6 ninj[6] 0 {vdd}
Vn5 ninj[5] 0 {vdd}
Vn4 ninj[4] 0 0
Vn3 ninj[3] 0 0
Vn2 ninj[2] 0 {vdd}
Vn1 ninj[1] 0 0
Vn0 ninj[0] 0 {vdd}
* TRIM_IN = 0x840 = 1000 0100 0000: coarse 16, fine 64
Vt11 trim_in[11] 0 {vdd}
Vt10 trim_in[10] 0 0
Vt9 trim_in[9] 0 0
Vt8 trim_in[8] 0 0
Vt7 trim_in[7] 0 0
Vt6 trim_in[6] 0 {vdd}
Vt5 trim_in[5] 0 0
Vt4 trim_in[4] 0 0
Vt3 trim_in[3] 0 0
Vt2 trim_in[2] 0 0
Vt1 trim_in[1] 0 0
Vt0 trim_in[0] 0 0

Xctrl vdd 0 sleep rstn 0
+ ninj[8] ninj[7] ninj[6] ninj[5] ninj[4] ninj[3] ninj[2] ninj[1] ninj[0]
+ trim_we
+ trim_in[11] trim_in[10] trim_in[9] trim_in[8] trim_in[7] trim_in[6] trim_in[5] trim_in[4]
+ trim_in[3] trim_in[2] trim_in[1] trim_in[0]
+ rcnt xclk amp_ok
+ ready asleep trim_ok en_ring en_drv en_amp hold restore damp
+ tc[30] tc[29] tc[28] tc[27] tc[26] tc[25] tc[24] tc[23] tc[22] tc[21] tc[20] tc[19] tc[18]
+ tc[17] tc[16] tc[15] tc[14] tc[13] tc[12] tc[11] tc[10] tc[9] tc[8] tc[7] tc[6] tc[5] tc[4]
+ tc[3] tc[2] tc[1] tc[0]
+ tf[6] tf[5] tf[4] tf[3] tf[2] tf[1] tf[0]
+ ek_ctrl

.control
set num_threads=1
set noinit
save v(vdd) v(sleep) v(rinj) v(rcnt) v(en_drv) v(en_ring) v(en_amp) v(hold) v(restore) v(ready)
+ v(asleep) v(damp) v(trim_ok) v(tc[16]) v(tc[15]) v(tc[0]) v(tf[6]) v(tf[5]) v(tf[0])
tran 1n 32u 0 1n

let ninj = 229
let tring = 100e-9
let vth = vecmax(v(vdd)) / 2
let bad = 0

* ninj_seen: RINJ pulses passed while EN_DRV is high, from the area of v(rinj)*v(en_drv)/VDD^2
* in half ring periods (each RINJ pulse has an area of half a period at VDD). The waveforms are
* piecewise linear between time points, so the trapezoidal integral is exact; the area is a whole
* number of pulses only if EN_DRV never changes while RINJ is high.
let gated = v(en_drv) * v(rinj) / (4 * vth * vth)
let pulses = vecmax(integ(gated)) / (tring / 2)
let ninj_seen = floor(pulses + 0.5)
let cut = abs(pulses - ninj_seen)
echo "ninj_seen = $&ninj_seen"
echo "ninj_area = $&pulses"
if ninj_seen <> ninj
  echo "FAIL: ninj_seen $&ninj_seen, not $&ninj"
  let bad = bad + 1
end
if cut > 0.01
  echo "FAIL: EN_DRV cut a RINJ pulse ($&cut of a pulse)"
  let bad = bad + 1
end

* each measure starts from an impossible value, so that a failed one shows
let drv_up = -1
let drv_dn = -1
let res_up = -1
let res_dn = -1
let ring_up = -1
let ring_dn = -1
let t_ready = -1
meas tran drv_up when v(en_drv)=$&vth rise=1
meas tran drv_dn when v(en_drv)=$&vth fall=1
meas tran res_up when v(restore)=$&vth rise=1
meas tran res_dn when v(restore)=$&vth fall=1
meas tran ring_up when v(en_ring)=$&vth rise=1
meas tran ring_dn when v(en_ring)=$&vth fall=1
meas tran t_ready when v(ready)=$&vth rise=1

let drv_cycles = (drv_dn - drv_up) / tring
let restore_cycles = (res_dn - res_up) / tring
echo "drv_cycles = $&drv_cycles"
echo "restore_cycles = $&restore_cycles"
if abs(drv_cycles - ninj) > 0.01
  echo "FAIL: EN_DRV high for $&drv_cycles ring periods, not $&ninj"
  let bad = bad + 1
end
if abs(restore_cycles - 32) > 0.01
  echo "FAIL: RESTORE high for $&restore_cycles ring periods, not 32"
  let bad = bad + 1
end
if abs(res_up - drv_dn) > 1e-9
  echo "FAIL: RESTORE did not follow EN_DRV"
  let bad = bad + 1
end
if abs(ring_dn - res_dn) > 1e-9
  echo "FAIL: EN_RING did not fall as RESTORE ended"
  let bad = bad + 1
end

* RCNT crosses VDD/2 falling at (k + 0.7) ring periods + 0.25 ns (its ramp)
let ph_up = drv_up / tring - floor(drv_up / tring)
let ph_dn = drv_dn / tring - floor(drv_dn / tring)
let drv_lag_ns = ((ph_up - 0.7) * tring - 0.25e-9) * 1e9
let drv_lag_dn_ns = ((ph_dn - 0.7) * tring - 0.25e-9) * 1e9
let wake_lag_ns = (ring_up - 1.00025e-6) * 1e9
echo "drv_lag_ns = $&drv_lag_ns"
echo "drv_lag_dn_ns = $&drv_lag_dn_ns"
echo "wake_lag_ns = $&wake_lag_ns"
if drv_lag_ns < 0 or drv_lag_ns > 1 or drv_lag_dn_ns < 0 or drv_lag_dn_ns > 1
  echo "FAIL: EN_DRV does not follow the falling edge of RCNT within 1 ns"
  let bad = bad + 1
end
if wake_lag_ns < 0 or wake_lag_ns > 1
  echo "FAIL: EN_RING not within 1 ns of SLEEP falling"
  let bad = bad + 1
end

let t_ready_us = t_ready * 1e6
echo "t_ready_us = $&t_ready_us"
if t_ready < 29e-6 or t_ready > 31e-6
  echo "FAIL: READY not between AMP_OK (29 us) and SLEEP (31 us)"
  let bad = bad + 1
end

* at the end (32 us): asleep, damper on, analog off; trim lines coarse 16, fine 64
meas tran asleep_end find v(asleep) at=32u
meas tran damp_end find v(damp) at=32u
meas tran amp_end find v(en_amp) at=32u
meas tran trim_ok_end find v(trim_ok) at=32u
meas tran tc16 find v(tc[16]) at=32u
meas tran tc15 find v(tc[15]) at=32u
meas tran tc0 find v(tc[0]) at=32u
meas tran tf6 find v(tf[6]) at=32u
meas tran tf5 find v(tf[5]) at=32u
meas tran tf0 find v(tf[0]) at=32u
if asleep_end < vth or damp_end < vth or amp_end > vth or trim_ok_end < vth
  echo "FAIL: not ASLEEP with DAMP high, EN_AMP low and TRIM_OK high at the end"
  let bad = bad + 1
end
if tc16 > vth or tc15 < vth or tc0 < vth or tf6 < vth or tf5 > vth or tf0 > vth
  echo "FAIL: trim lines not coarse 16, fine 64 (bus order)"
  let bad = bad + 1
end

echo "failures = $&bad"
if bad > 0
  quit 1
end
quit 0
.endc
.end
