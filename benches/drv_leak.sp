* -------------------------------------------------------------------------------------------------
* drv_leak.sp  ek_drv off-state pin current with the pins held
* -------------------------------------------------------------------------------------------------
.include supply.sp

* supply and logic inputs: driver off, amplifier on
vsrc  src 0 {vdd}
xvdd  src vdd 0 ek_vdd
ven   en_s 0 0
xen   en_s en ek_in
vena  ena_s 0 {vdd}
xena  ena_s ena ek_in
vrinj rinj_s 0 0
xrinj rinj_s rinj ek_in

* driver with both pins held at one voltage (XO follows XI through a bench buffer)
vxi   xi 0 0.3
exo   xob 0 xi 0 1
vxo   xob xo 0
xdrv  vdd 0 en ena rinj xi xo ek_drv

* the amplifier alone, for its DC at a steady bias of each range (IB = 4 uA and 40 uA)
xa10  a10i a10o vdd 0 a10b ena 0 0 0 ek_amp
ia10  a10b 0 0.5u
xa50  a50i a50o vdd 0 a50b ena 0 0 vdd ek_amp
ia50  a50b 0 1.25u

.control
set num_threads=1

* amplifier DC points
op
let va10 = v(a10i)
let va50 = v(a50i)
set sva10 = "$&va10"
set sva50 = "$&va50"
echo "amp_dc_10m_v = $sva10"
echo "amp_dc_50m_v = $sva50"
let step = va50 - va10
set sstep = "$&step"

* pins at 0.1 to 0.5 V, RINJ low and high
dc vxi 0.1 0.5 0.05 vrinj 0 $&vdd $&vdd
let ixi = -i(vxi) * 1e9
let ixo = i(vxo) * 1e9
let worst = vecmax(abs(ixi))
let w2 = vecmax(abs(ixo))
if w2 > worst
  let worst = w2
end
print ixi ixo
echo "drv_leak_na = $&worst"

* pins at the amplifier's two DC points (one sweep of two steps: 50 MHz lies higher)
dc vxi $sva10 $sva50 $sstep vrinj 0 $&vdd $&vdd
let ixi = -i(vxi) * 1e9
let ixo = i(vxo) * 1e9
let worstdc = vecmax(abs(ixi))
let w2 = vecmax(abs(ixo))
if w2 > worstdc
  let worstdc = w2
end
print ixi ixo
echo "drv_leak_dc_na = $&worstdc"
.endc
.end
