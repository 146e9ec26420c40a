* Lines of the extracted gmc_integrator, with three made up to match nothing
.subckt gmc_integrator inp inn outp outn vc vdd vss
X0 vdd nr outp vdd sg13_hv_pmos ad=1.1968p pd=7.72u as=1.1968p ps=7.72u w=3.52u l=10u pre_layout=0
X87 vdd outp s vdd sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=4u pre_layout=0
X95 s outn outp vdd sg13_hv_pmos ad=0.6936p pd=4.76u as=0.6936p ps=4.76u w=2.04u l=10u pre_layout=0
X33 vdd vdd vdd vdd sg13_hv_pmos ad=0.697p pd=4.78u as=0.44988n ps=1.85362m w=2.05u l=1u pre_layout=0
X500 vdd nr net_9_56_91_61 vdd sg13_hv_pmos w=3.52u l=10u
X501 vdd nr outp vdd sg13_hv_nmos w=3.52u l=10u
X502 vdd outp s vss sg13_hv_pmos w=3u l=4u
.ends gmc_integrator
