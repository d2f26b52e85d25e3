* -------------------------------------------------------------------------------------------------
* sleep_amp_drv.sp  ek_amp and ek_drv supply current in sleep
* -------------------------------------------------------------------------------------------------
.include supply.sp
.include xtal.sp

* supply: the two blocks' own pin, behind the bench supply
vsrc  src 0 {vdd}
xvdd  src vdd 0 ek_vdd
vmeas vdd vblk 0

* every enable low, DAMP high, RINJ low; IBP left to ek_amp (ek_reg sinks nothing in sleep)
ven   en_s 0 0
xen   en_s en ek_in
vena  ena_s 0 0
xena  ena_s ena ek_in
vrs   rs_s 0 0
xrs   rs_s rs ek_in
vdmp  dmp_s 0 {vdd}
xdmp  dmp_s dmp ek_in
vrinj rinj_s 0 0
xrinj rinj_s rinj ek_in

xamp  xi xo vblk 0 ibp ena rs dmp 0 ek_amp
xdrv  vblk 0 en ena rinj xi xo ek_drv
xx    xi xo 0 xtal_10m_r40

.tran 10n 3u 0 10n
.control
set num_threads=1
run
meas tran isleep avg i(vmeas) from=1u to=3u
meas tran vblk avg v(vblk) from=1u to=3u
let pw = isleep * vblk * 1e9
echo "sleep_amp_drv_nw = $&pw"
.endc
.end
