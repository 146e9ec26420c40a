* ports bench of gmc_integrator, for the behavioural model's fit
*
* The first instance has its outputs held at 1.65 V. It gives the input
* capacitance at 100 kHz and the output current against the differential
* input. The second has free outputs, which take a common-mode current.

vdd vdd 0 {vdd}
vcv vc 0 {vc}

* Held outputs, inputs about 1.65 V
vcm cm 0 1.65
vsig sig 0 dc 0
einp inpx cm sig 0 0.5
einn inn cm sig 0 -0.5
vip inp inpx dc 0 ac 1
vop outp 0 1.65
von outn 0 1.65
xdut inp inn outp outn vc vdd 0 gmc_integrator

* Free outputs, half the common-mode test current into each
vip2 inp2 0 1.65
vin2 inn2 0 1.65
icmp 0 outp2 dc 0 ac 0.5
icmn 0 outn2 dc 0 ac 0.5
xfree inp2 inn2 outp2 outn2 vc vdd 0 gmc_integrator

.param vdd=3.3 vc=1.8

.control
set num_threads=1

* Input capacitance, outputs at AC ground
ac lin 1 100k 100k
let cin_ff = -imag(i(vip)) / (2 * pi * 100k) * 1e15
print cin_ff

* Common-mode conductance of the free outputs
ac lin 1 1 1
let vcm_free = (v(outp2) + v(outn2)) / 2
let gcm_us = real(1 / vcm_free) * 1e6
print gcm_us

* Small-signal transconductance and the output current at 0.1 V to 0.4 V
dc vsig -2m 2m 2m
let iout = i(vop) - i(von)
let gm0_us = (iout[2] - iout[0]) / 4m * 1e6
print gm0_us
dc vsig -0.4 0.4 0.1
let iout = i(vop) - i(von)
let i100_ua = (iout[5] - iout[3]) / 2 * 1e6
let i200_ua = (iout[6] - iout[2]) / 2 * 1e6
let i300_ua = (iout[7] - iout[1]) / 2 * 1e6
let i400_ua = (iout[8] - iout[0]) / 2 * 1e6
print i100_ua i200_ua i300_ua i400_ua
.endc
.end
