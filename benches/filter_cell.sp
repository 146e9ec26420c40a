* filter_cell bench of gmc_integrator, at its own output common mode
*
* idd_ua is a third of the supply current of the three instances. xself has its outputs joined and its inputs at the mean of its outputs, so
* node cm settles at the block's own output common mode. The two measured
* instances take their held inputs and outputs from cm through E sources,
* which carry no AC, so each sees only its own AC source.

vdd vdd 0 {vdd}
vcv vc 0 {vc}

* Common-mode reference
xself cm cm outp0 outn0 vc vdd 0 gmc_integrator
vj outp0 outn0 0
ehalf cmh 0 outp0 0 0.5
ecm cm cmh outn0 0 0.5

* Transconductance and input admittance, outputs held at cm
vsig sig 0 dc 0 ac 1
einp inpx cm sig 0 0.5
einn innx cm sig 0 -0.5
vip inp inpx 0
vin inn innx 0
ehold hold 0 cm 0 1
vop outp hold 0
von outn hold 0
xgm inp inn outp outn vc vdd 0 gmc_integrator

* Output admittance through a floating source, inputs held at cm
einh inh 0 cm 0 1
vx outp2 outn2 dc 0 ac 1
xout inh inh outp2 outn2 vc vdd 0 gmc_integrator

* Passives of the filter at this corner: four 9.08 um cap_cmim units and one
* 2 um by 2.7 um rppd segment
vmim mim 0 dc 0 ac 1
xc1 mim 0 cap_cmim w=9.08u l=9.08u
xc2 mim 0 cap_cmim w=9.08u l=9.08u
xc3 mim 0 cap_cmim w=9.08u l=9.08u
xc4 mim 0 cap_cmim w=9.08u l=9.08u
vres rtop 0 dc 0.1
xres rtop 0 0 rppd w=2u l=2.7u b=0

.param vdd=3.3 vc=1.8

.control
set num_threads=1

* Common mode, supply current of one instance and the probe resistor
op
let vcm_v = v(cm)
let idd_ua = -i(vdd) / 3 * 1e6
let rppd_ohm = -0.1 / i(vres)
print vcm_v idd_ua rppd_ohm

* Transconductance and output conductance at 1 Hz
ac lin 1 1 1
let y21 = (i(vop) - i(von)) / (v(inp) - v(inn))
let gm_us = real(y21) * 1e6
let gout_ns = -real(i(vx)) * 1e9
print gm_us gout_ns

* Output and input capacitance and the transconductance's delay at 138 kHz
*
* The inputs are driven in antiphase, as in the filter, so cin_pf counts the
* capacitance between inp and inn twice. Driving one input alone, as the
* ports bench does, reads about 5 % lower.
ac lin 1 138k 138k
let omega = 2 * pi * 138k
let y21 = (i(vop) - i(von)) / (v(inp) - v(inn))
let cout_pf = 2 * imag(-i(vx)) / omega * 1e12
let cin_pf = imag((i(vin) - i(vip)) / (v(inp) - v(inn))) / omega * 1e12
let delay_ns = -ph(y21) / omega * 1e9
let cmim_pf = -imag(i(vmim)) / omega * 1e12
print cout_pf cin_pf delay_ns cmim_pf
.endc
.end
