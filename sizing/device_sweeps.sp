olive-ladder device sweeps
* Corner models and temperature
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@

* Tighten the current tolerance, because g_ds comes from a difference of two drain currents
.options reltol=1e-5 abstol=1e-15

* Characterised devices
*
* nmos_l10s2 is two L = 10 um devices in series, read as one of L_eff = 20 um.
* Wide devices have 10 um fingers, narrow ones 0.6 um.
* Both bodies share b, which the bench biases against the lower source.
.subckt nmos_l10s2 d g s b
Xupper d g mid b sg13_hv_nmos w=20u l=10u ng=2
Xlower mid g s b sg13_hv_nmos w=20u l=10u ng=2
.ends
.subckt nmos_l10 d g s b
X1 d g s b sg13_hv_nmos w=20u l=10u ng=2
.ends
.subckt nmos_l4 d g s b
X1 d g s b sg13_hv_nmos w=20u l=4u ng=2
.ends
.subckt pmos_l10 d g s b
X1 d g s b sg13_hv_pmos w=20u l=10u ng=2
.ends
.subckt pmos_l4 d g s b
X1 d g s b sg13_hv_pmos w=20u l=4u ng=2
.ends

* Narrow variants, for the width dependence of each device
.subckt nmos_l10s2n d g s b
Xupper d g mid b sg13_hv_nmos w=1.2u l=10u ng=2
Xlower mid g s b sg13_hv_nmos w=1.2u l=10u ng=2
.ends
.subckt nmos_l10n d g s b
X1 d g s b sg13_hv_nmos w=1.2u l=10u ng=2
.ends
.subckt nmos_l4n d g s b
X1 d g s b sg13_hv_nmos w=1.2u l=4u ng=2
.ends
.subckt pmos_l10n d g s b
X1 d g s b sg13_hv_pmos w=1.2u l=10u ng=2
.ends
.subckt pmos_l4n d g s b
X1 d g s b sg13_hv_pmos w=1.2u l=4u ng=2
.ends

* Gate and drain drives
*
* VGS sets |V_GS| and VDS sets |V_DS| of every device. The PMOS gates and
* drains follow them downwards from the supply through ideal VCVS.
VGS vg 0 DC 0 AC 1
VDS vd 0 DC 1.5
VDD vdd 0 DC @VDD@
EGP gp vdd 0 vg 1
EDP dp vdd 0 vd 1

* Body bias, |V_SB| = 0, 0.2, 0.4, 0.6 and 0.8 V
VBN0 bn0 0 DC 0
VBN2 bn2 0 DC -0.2
VBN4 bn4 0 DC -0.4
VBN6 bn6 0 DC -0.6
VBN8 bn8 0 DC -0.8
VBP0 bp0 vdd DC 0
VBP2 bp2 vdd DC 0.2
VBP4 bp4 vdd DC 0.4
VBP6 bp6 vdd DC 0.6
VBP8 bp8 vdd DC 0.8

* NMOS, each with a 0 V drain meter
VM_NMOS_L10S2_0 vd d_nmos_l10s2_0 DC 0
VM_NMOS_L10S2_2 vd d_nmos_l10s2_2 DC 0
VM_NMOS_L10S2_4 vd d_nmos_l10s2_4 DC 0
VM_NMOS_L10S2_6 vd d_nmos_l10s2_6 DC 0
VM_NMOS_L10S2_8 vd d_nmos_l10s2_8 DC 0
XNMOS_L10S2_0 d_nmos_l10s2_0 vg 0 bn0 nmos_l10s2
XNMOS_L10S2_2 d_nmos_l10s2_2 vg 0 bn2 nmos_l10s2
XNMOS_L10S2_4 d_nmos_l10s2_4 vg 0 bn4 nmos_l10s2
XNMOS_L10S2_6 d_nmos_l10s2_6 vg 0 bn6 nmos_l10s2
XNMOS_L10S2_8 d_nmos_l10s2_8 vg 0 bn8 nmos_l10s2

VM_NMOS_L10_0 vd d_nmos_l10_0 DC 0
VM_NMOS_L10_2 vd d_nmos_l10_2 DC 0
VM_NMOS_L10_4 vd d_nmos_l10_4 DC 0
VM_NMOS_L10_6 vd d_nmos_l10_6 DC 0
VM_NMOS_L10_8 vd d_nmos_l10_8 DC 0
XNMOS_L10_0 d_nmos_l10_0 vg 0 bn0 nmos_l10
XNMOS_L10_2 d_nmos_l10_2 vg 0 bn2 nmos_l10
XNMOS_L10_4 d_nmos_l10_4 vg 0 bn4 nmos_l10
XNMOS_L10_6 d_nmos_l10_6 vg 0 bn6 nmos_l10
XNMOS_L10_8 d_nmos_l10_8 vg 0 bn8 nmos_l10

VM_NMOS_L4_0 vd d_nmos_l4_0 DC 0
VM_NMOS_L4_2 vd d_nmos_l4_2 DC 0
VM_NMOS_L4_4 vd d_nmos_l4_4 DC 0
VM_NMOS_L4_6 vd d_nmos_l4_6 DC 0
VM_NMOS_L4_8 vd d_nmos_l4_8 DC 0
XNMOS_L4_0 d_nmos_l4_0 vg 0 bn0 nmos_l4
XNMOS_L4_2 d_nmos_l4_2 vg 0 bn2 nmos_l4
XNMOS_L4_4 d_nmos_l4_4 vg 0 bn4 nmos_l4
XNMOS_L4_6 d_nmos_l4_6 vg 0 bn6 nmos_l4
XNMOS_L4_8 d_nmos_l4_8 vg 0 bn8 nmos_l4

VM_NMOS_L10S2N_0 vd d_nmos_l10s2n_0 DC 0
VM_NMOS_L10S2N_2 vd d_nmos_l10s2n_2 DC 0
VM_NMOS_L10S2N_4 vd d_nmos_l10s2n_4 DC 0
VM_NMOS_L10S2N_6 vd d_nmos_l10s2n_6 DC 0
VM_NMOS_L10S2N_8 vd d_nmos_l10s2n_8 DC 0
XNMOS_L10S2N_0 d_nmos_l10s2n_0 vg 0 bn0 nmos_l10s2n
XNMOS_L10S2N_2 d_nmos_l10s2n_2 vg 0 bn2 nmos_l10s2n
XNMOS_L10S2N_4 d_nmos_l10s2n_4 vg 0 bn4 nmos_l10s2n
XNMOS_L10S2N_6 d_nmos_l10s2n_6 vg 0 bn6 nmos_l10s2n
XNMOS_L10S2N_8 d_nmos_l10s2n_8 vg 0 bn8 nmos_l10s2n

VM_NMOS_L10N_0 vd d_nmos_l10n_0 DC 0
VM_NMOS_L10N_2 vd d_nmos_l10n_2 DC 0
VM_NMOS_L10N_4 vd d_nmos_l10n_4 DC 0
VM_NMOS_L10N_6 vd d_nmos_l10n_6 DC 0
VM_NMOS_L10N_8 vd d_nmos_l10n_8 DC 0
XNMOS_L10N_0 d_nmos_l10n_0 vg 0 bn0 nmos_l10n
XNMOS_L10N_2 d_nmos_l10n_2 vg 0 bn2 nmos_l10n
XNMOS_L10N_4 d_nmos_l10n_4 vg 0 bn4 nmos_l10n
XNMOS_L10N_6 d_nmos_l10n_6 vg 0 bn6 nmos_l10n
XNMOS_L10N_8 d_nmos_l10n_8 vg 0 bn8 nmos_l10n

VM_NMOS_L4N_0 vd d_nmos_l4n_0 DC 0
VM_NMOS_L4N_2 vd d_nmos_l4n_2 DC 0
VM_NMOS_L4N_4 vd d_nmos_l4n_4 DC 0
VM_NMOS_L4N_6 vd d_nmos_l4n_6 DC 0
VM_NMOS_L4N_8 vd d_nmos_l4n_8 DC 0
XNMOS_L4N_0 d_nmos_l4n_0 vg 0 bn0 nmos_l4n
XNMOS_L4N_2 d_nmos_l4n_2 vg 0 bn2 nmos_l4n
XNMOS_L4N_4 d_nmos_l4n_4 vg 0 bn4 nmos_l4n
XNMOS_L4N_6 d_nmos_l4n_6 vg 0 bn6 nmos_l4n
XNMOS_L4N_8 d_nmos_l4n_8 vg 0 bn8 nmos_l4n

* PMOS, each meter reading the current out of the drain
VM_PMOS_L10_0 d_pmos_l10_0 dp DC 0
VM_PMOS_L10_2 d_pmos_l10_2 dp DC 0
VM_PMOS_L10_4 d_pmos_l10_4 dp DC 0
VM_PMOS_L10_6 d_pmos_l10_6 dp DC 0
VM_PMOS_L10_8 d_pmos_l10_8 dp DC 0
XPMOS_L10_0 d_pmos_l10_0 gp vdd bp0 pmos_l10
XPMOS_L10_2 d_pmos_l10_2 gp vdd bp2 pmos_l10
XPMOS_L10_4 d_pmos_l10_4 gp vdd bp4 pmos_l10
XPMOS_L10_6 d_pmos_l10_6 gp vdd bp6 pmos_l10
XPMOS_L10_8 d_pmos_l10_8 gp vdd bp8 pmos_l10

VM_PMOS_L4_0 d_pmos_l4_0 dp DC 0
VM_PMOS_L4_2 d_pmos_l4_2 dp DC 0
VM_PMOS_L4_4 d_pmos_l4_4 dp DC 0
VM_PMOS_L4_6 d_pmos_l4_6 dp DC 0
VM_PMOS_L4_8 d_pmos_l4_8 dp DC 0
XPMOS_L4_0 d_pmos_l4_0 gp vdd bp0 pmos_l4
XPMOS_L4_2 d_pmos_l4_2 gp vdd bp2 pmos_l4
XPMOS_L4_4 d_pmos_l4_4 gp vdd bp4 pmos_l4
XPMOS_L4_6 d_pmos_l4_6 gp vdd bp6 pmos_l4
XPMOS_L4_8 d_pmos_l4_8 gp vdd bp8 pmos_l4

VM_PMOS_L10N_0 d_pmos_l10n_0 dp DC 0
VM_PMOS_L10N_2 d_pmos_l10n_2 dp DC 0
VM_PMOS_L10N_4 d_pmos_l10n_4 dp DC 0
VM_PMOS_L10N_6 d_pmos_l10n_6 dp DC 0
VM_PMOS_L10N_8 d_pmos_l10n_8 dp DC 0
XPMOS_L10N_0 d_pmos_l10n_0 gp vdd bp0 pmos_l10n
XPMOS_L10N_2 d_pmos_l10n_2 gp vdd bp2 pmos_l10n
XPMOS_L10N_4 d_pmos_l10n_4 gp vdd bp4 pmos_l10n
XPMOS_L10N_6 d_pmos_l10n_6 gp vdd bp6 pmos_l10n
XPMOS_L10N_8 d_pmos_l10n_8 gp vdd bp8 pmos_l10n

VM_PMOS_L4N_0 d_pmos_l4n_0 dp DC 0
VM_PMOS_L4N_2 d_pmos_l4n_2 dp DC 0
VM_PMOS_L4N_4 d_pmos_l4n_4 dp DC 0
VM_PMOS_L4N_6 d_pmos_l4n_6 dp DC 0
VM_PMOS_L4N_8 d_pmos_l4n_8 dp DC 0
XPMOS_L4N_0 d_pmos_l4n_0 gp vdd bp0 pmos_l4n
XPMOS_L4N_2 d_pmos_l4n_2 gp vdd bp2 pmos_l4n
XPMOS_L4N_4 d_pmos_l4n_4 gp vdd bp4 pmos_l4n
XPMOS_L4N_6 d_pmos_l4n_6 gp vdd bp6 pmos_l4n
XPMOS_L4N_8 d_pmos_l4n_8 gp vdd bp8 pmos_l4n

* Drain noise current as a node voltage, 1 V per A
*
* The CCVS adds no noise of its own, so its output carries the drain current
* noise of the device at |V_SB| = 0 alone.
HN_NMOS_L10S2 n_nmos_l10s2 0 VM_NMOS_L10S2_0 1
HN_NMOS_L10 n_nmos_l10 0 VM_NMOS_L10_0 1
HN_NMOS_L4 n_nmos_l4 0 VM_NMOS_L4_0 1
HN_PMOS_L10 n_pmos_l10 0 VM_PMOS_L10_0 1
HN_PMOS_L4 n_pmos_l4 0 VM_PMOS_L4_0 1
HN_NMOS_L10S2N n_nmos_l10s2n 0 VM_NMOS_L10S2N_0 1
HN_NMOS_L10N n_nmos_l10n 0 VM_NMOS_L10N_0 1
HN_NMOS_L4N n_nmos_l4n 0 VM_NMOS_L4N_0 1
HN_PMOS_L10N n_pmos_l10n 0 VM_PMOS_L10N_0 1
HN_PMOS_L4N n_pmos_l4n 0 VM_PMOS_L4N_0 1

* rppd at 0.1 V, so that its voltage coefficient stays out of the sheet value
VR r 0 DC 0.1
XR r 0 0 rppd w=0.5u l=20u b=0

* Two cap_cmim sizes for area and perimeter
VC10 c10 0 DC 0 AC 1
VC20 c20 0 DC 0 AC 1
XC10 c10 0 cap_cmim w=10u l=10u
XC20 c20 0 cap_cmim w=20u l=20u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "device_sweeps: corner @CORNER@ with @MOS@ @RES@ @CAP@ at @TEMP@ C and @VDD@ V"

* Write the rppd current at the operating point
op
wrdata rppd.dat i(VR)

* Read the caps from their current at 1 MHz
ac lin 1 1meg 1meg
wrdata cmim.dat imag(i(VC10)) imag(i(VC20))

* Sweep V_GS at |V_DS| = 1.48, 1.50 and 1.52 V
*
* The fit reads the middle pass for I_D and the outer two for g_ds.
dc VGS 0 2.4 10m VDS 1.48 1.52 0.02
wrdata sweep.dat i(VM_NMOS_L10S2_0) i(VM_NMOS_L10S2_2) i(VM_NMOS_L10S2_4) i(VM_NMOS_L10S2_6) i(VM_NMOS_L10S2_8) i(VM_NMOS_L10_0) i(VM_NMOS_L10_2) i(VM_NMOS_L10_4) i(VM_NMOS_L10_6) i(VM_NMOS_L10_8) i(VM_NMOS_L4_0) i(VM_NMOS_L4_2) i(VM_NMOS_L4_4) i(VM_NMOS_L4_6) i(VM_NMOS_L4_8) i(VM_PMOS_L10_0) i(VM_PMOS_L10_2) i(VM_PMOS_L10_4) i(VM_PMOS_L10_6) i(VM_PMOS_L10_8) i(VM_PMOS_L4_0) i(VM_PMOS_L4_2) i(VM_PMOS_L4_4) i(VM_PMOS_L4_6) i(VM_PMOS_L4_8) i(VM_NMOS_L10S2N_0) i(VM_NMOS_L10S2N_2) i(VM_NMOS_L10S2N_4) i(VM_NMOS_L10S2N_6) i(VM_NMOS_L10S2N_8) i(VM_NMOS_L10N_0) i(VM_NMOS_L10N_2) i(VM_NMOS_L10N_4) i(VM_NMOS_L10N_6) i(VM_NMOS_L10N_8) i(VM_NMOS_L4N_0) i(VM_NMOS_L4N_2) i(VM_NMOS_L4N_4) i(VM_NMOS_L4N_6) i(VM_NMOS_L4N_8) i(VM_PMOS_L10N_0) i(VM_PMOS_L10N_2) i(VM_PMOS_L10N_4) i(VM_PMOS_L10N_6) i(VM_PMOS_L10N_8) i(VM_PMOS_L4N_0) i(VM_PMOS_L4N_2) i(VM_PMOS_L4N_4) i(VM_PMOS_L4N_6) i(VM_PMOS_L4N_8)
destroy all

* Sweep |V_DS| in triode at |V_GS| = 1.65 V, the input common mode
alter VGS dc = 1.65
dc VDS 0.05 0.4 0.01
wrdata triode.dat i(VM_NMOS_L10S2_0) i(VM_NMOS_L10_0) i(VM_NMOS_L4_0) i(VM_PMOS_L10_0) i(VM_PMOS_L4_0) i(VM_NMOS_L10S2N_0) i(VM_NMOS_L10N_0) i(VM_NMOS_L4N_0) i(VM_PMOS_L10N_0) i(VM_PMOS_L4N_0)
destroy all
alter VDS dc = 1.5

* Drain noise on a grid of |V_GS| at |V_DS| = 1.5 V
*
* The bias for 0.4 V overdrive is only known after the fit, so the noise runs
* on a grid that covers it at every corner and the fit interpolates.
set appendwrite
foreach vgate 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
  alter VGS dc = $vgate
  foreach device nmos_l10s2 nmos_l10 nmos_l4 pmos_l10 pmos_l4 nmos_l10s2n nmos_l10n nmos_l4n pmos_l10n pmos_l4n
    noise v(n_$device) VGS dec 1 100 1meg
    setplot previous
    let vgs = 0*real(onoise_spectrum) + $vgate
    wrdata noise_{$device}.dat vgs onoise_spectrum inoise_spectrum
    destroy all
  end
end
quit
.endc
.end
