olive-ladder bias point check
.lib cornerMOShv.lib mos_tt
.temp 27

* nmos_l10 at |V_DS| = 1.5 V
VGN gn 0 DC @VGS_NMOS@ AC 1
VDN dn 0 DC 1.5
VMN dn dnm DC 0
XN dnm gn 0 0 sg13_hv_nmos w=20u l=10u ng=2
HN nn 0 VMN 1

* pmos_l4 at |V_DS| = 1.5 V below a 3.3 V supply
VDD vdd 0 DC 3.3
VGP vdd gp DC @VGS_PMOS@ AC 1
VDP vdd dp DC 1.5
VMP dpm dp DC 0
XP dpm gp vdd vdd sg13_hv_pmos w=20u l=4u ng=2
HP np 0 VMP 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "bias_point: nmos_l10 at @VGS_NMOS@ V and pmos_l4 at @VGS_PMOS@ V"
op
wrdata op.dat i(VMN) i(VMP) @n.xn.nsg13_hv_nmos[gm] @n.xp.nsg13_hv_pmos[gm] @n.xn.nsg13_hv_nmos[gds] @n.xp.nsg13_hv_pmos[gds]
noise v(nn) VGN dec 10 100 10meg
setplot previous
wrdata noise_nmos.dat onoise_spectrum
noise v(np) VGP dec 10 100 10meg
setplot previous
wrdata noise_pmos.dat onoise_spectrum
quit
.endc
.end
