* nrl_parts bench: output conductance of gmc_integrator by device group
* Runs only on the netlists of sizing/nrl_study.py, which put a 0 V probe in
* the outp terminal of M1B1 (vp_m1), M3A1 (vp_m3), MIA (vp_mi), MP1A (vp_mp1),
* MP2A (vp_mp2) and of every other device on outp (vp_other).
vdd vdd GND {vdd}
vcv vc GND {vc}
vip inp GND 1.65
vin inn GND 1.65
vx outp outn dc 0 ac 1
xdut inp inn outp outn vc vdd GND gmc_integrator

* Defaults for a run outside the sign-off, which sets vdd, vc, models and temperature itself
.param vdd=3.3 vc=1.8
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.control
set num_threads=1
ac lin 1 1 1

* Share of each group in the floating-source g_out, with outp at +0.5 V
let g_total_ns = -real(i(vx)) * 1e9
let g_m1_ns = real(i(v.xdut.vp_m1)) * 1e9
let g_m3_ns = real(i(v.xdut.vp_m3)) * 1e9
let g_mi_ns = real(i(v.xdut.vp_mi)) * 1e9
let g_mp1_ns = real(i(v.xdut.vp_mp1)) * 1e9
let g_mp2_ns = real(i(v.xdut.vp_mp2)) * 1e9
let g_other_ns = real(i(v.xdut.vp_other)) * 1e9

* Split the NRL into its channel conductance and its g_m difference
let g_nrl_gds_ns = 0.5 * (@n.xdut.xmp1a.nsg13_hv_pmos[gds] + @n.xdut.xmp2a.nsg13_hv_pmos[gds]) * 1e9
let g_nrl_gm_ns = 0.5 * (@n.xdut.xmp1a.nsg13_hv_pmos[gm] - @n.xdut.xmp2a.nsg13_hv_pmos[gm]) * 1e9
let gm_mp1_us = @n.xdut.xmp1a.nsg13_hv_pmos[gm] * 1e6
let id_mp1_ua = abs(@n.xdut.xmp1a.nsg13_hv_pmos[ids]) * 1e6
print g_total_ns g_m1_ns g_m3_ns g_mi_ns g_mp1_ns g_mp2_ns g_other_ns g_nrl_gds_ns g_nrl_gm_ns gm_mp1_us id_mp1_ua
.endc

.end
