* reg_match.sp: ek_reg regulated amplitude, the balance point of detector, replica and pair
*
* XI is driven through 1 kohm by a 10 MHz sine about 0.25 V whose peak ramps slowly from
* 0.17 V to 0.23 V over 50 us. ek_reg runs awake (EN high, HOLD low, 10 MHz range) with its IBP
* on a PMOS diode equal to ek_amp's input device. As the amplitude rises, VC falls; VC, low-passed
* in the bench at 1 us, crosses its level at the 10 MHz 40 ohm crystal's steady bias (0.67 uA
* sink, VC = 0.274 V at tt) where the error amplifier balances. The amplitude there is the
* regulated amplitude, and its spread over mismatch draws is that of the detector, the
* replicas, their sinks, the pair, its load and the VSET divider:
*   amp_mv = 2000 * peak(t_cross),  peak(t) = 0.17 + 0.06 * t / 50 us
* The ramp's lag behind the error amplifier is the same in every draw, so it leaves the spread
* alone.

.include supply.sp

.param fx = 10e6
.param tr = 50u

vdd   vdd 0 {vdd}
vlow  low 0 0
vhigh high 0 {vdd}
xin1  high en      ek_in
xin2  low  hold    ek_in
xin3  low  restore ek_in
xin4  low  enring  ek_in
xin5  low  range   ek_in
bxs   xs 0 v = 0.25 + (0.17 + 0.06 * time / tr) * sin(2 * 3.141592653589793 * fx * time)
rxs   xs xi 1k
xreg  vdd 0 xi en hold restore enring range ibr iref aok ek_reg
xpd   ibd ibd vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
vmr   ibd ibr 0

* VC low-passed in the bench, 1 us
evc   vcs 0 xreg.vc 0 1
rvf   vcs vcf 1meg
cvf   vcf 0 1p

.option method=gear reltol=1e-4
.tran 1n 52u 0 2n

.control
set num_threads=1
run
meas tran tcross when v(vcf) = 0.274 fall=1
let amp_mv = 2000 * (0.17 + 0.06 * tcross / 50e-6)
print amp_mv
.endc

.end
