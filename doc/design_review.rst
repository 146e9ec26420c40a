Design review
=============

The architecture was reviewed before design work began, by reviewers who had only the requirements and the plan. Each finding below is a failing case that they showed, with the fix that the plan took. The last column says what in this repository covers the finding now. A finding marked open is not covered yet, and the area that will cover it is named. The rows V1 to V5 come from runs on the extracted integrator at the later review of its views and the ladder, which gave no severity. The rows N1 to N7 come from the review of the node capacitance, the layouts of the filter and VGA, the 1.2 V primitives and V_C tuning.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - A floating source between the outputs sees both output nodes in series, so the DC gain is g_m/(2 g_out). A window taken from g_m/g_out is 6 dB optimistic.
     - serious
     - A0 = g_m/(2 g_out) is fixed once in the conventions, and the g_out window is g_m/6000 to g_m/200.
     - the gout bench (``xschem/tb_gout.sch``), run by ``signoff run signoff/olive_ladder.toml`` in ``make test`` at the five CI corners on the extracted layout, and the test in ``tests/python/test_benches.py`` in which a 10 MOhm resistor in place of the block reads +100 nS and -10 MOhm reads -100 nS. The ac bench prints the DC gain directly
   * - R2
     - A plain series hv NMOS and PMOS has V_Teq near 1.45 V and carries only nanoamperes at V_C = 1.8 V, so tuning and THD fail.
     - serious
     - The composite follows the paper's cited low-voltage square-law reference, with I_B lowering V_Teq and the M5 NWell tied to its source.
     - the second opinion (``make second-opinion``, doc/second_opinion.rst), which holds M1 and M3 saturated at V_C = 1.4 V with the input at its peak at ss_hot and ff_cold, and g_m within its bound at every V_C
   * - R3
     - Without the NRL the block already reaches 37 to 46 dB, so the cancelling ratio lies within 0.6 % to 1.6 % of 1, and mismatch and V_C move it by as much.
     - serious
     - The ratio is set by finger width at the worst corner, V_C and 3 sigma, with large NRL devices in one quad. The gain at Kp2 = Kp1 is reported.
     - the corner report in doc/sizing.rst (cancelled fraction, g_out and gain at every corner, crossing and V_C, beside the gain at Kp2 = Kp1). The 3 sigma rule gives Kp2/Kp1 below 1 there, so the drawn quad adds conductance instead of cancelling it. The fault nrl_removed (``tests/faults/nrl_removed.patch``) is planted and missed, as the plan expects: the fault's run in ``signoff run`` gives 51.2 dB to 51.6 dB after extraction. It stays open as ``olive_ladder:faults:nrl_removed``
   * - R4
     - The output common mode follows V_C (1.94 V, 1.65 V and 1.24 V in a hand model), and benches that hold the inputs at 1.65 V do not see it.
     - serious
     - The load current is held nearly constant over V_C, and the gout, tune and thd benches print a figure at the block's own output common mode.
     - a replica of the M3 branch (M3R, M4RA, M4RB, MSR) whose current MIA and MIB copy into the outputs, so the load carries only the series composite's current. ``signoff run signoff/olive_ladder.toml`` in ``make test`` measures the stretch rows output_common_mode (1.79 V to 1.92 V over the CI corners and V_C), gout_positive_self_cm and thd_self_cm on the extracted layout, all met (doc/gmc_integrator.rst)
   * - R5
     - Each output carries 0.15 pF to 0.5 pF of device capacitance beside the MIM, so f_u lies 25 % to 50 % below g_m/(2 pi 0.5 pF).
     - serious
     - C is taken per corner from the MIM, the operating point and the extracted wiring, and g_m from the same operating point.
     - the own check ugf_vs_gm (``benches/ugf_vs_gm.py``, ``make check-ugf`` in ``make test``), which compares f_u with g_m/(2 pi C) from the same run of the ac bench at every CI corner and V_C, with C per output at f_u. It runs ``signoff sim signoff/olive_ladder.toml ac`` on the extracted layout, where C holds the MIM, the device capacitance and the wiring (1.11 pF to 1.18 pF). Ratios 0.966 to 1.027 after extraction, against 0.39 to 0.48 with the MIM alone (doc/gmc_integrator.rst). The wiring on each output, summed from the extracted netlist by ``benches/wiring.py``, is compared at tt with the growth of C per output from the schematic to the extracted netlist
   * - R6
     - ``make`` ran the sign-off and CI ran it again, which put CI near 95 minutes against 60, and a report test on a fresh clone found no report.
     - serious
     - ``make`` only builds. ``make signoff`` runs ``signoff run`` once. ``make test`` waits for one run through a file dependency on ``build/signoff.out``, so a stale or missing report is made again before any test reads it.
     - ``.ci/run`` on a clean clone, which runs ``make test`` once and judges the verdict from the last line of that one run
   * - R7
     - The four NRL devices add 57 to 64 nV/rtHz at the input, so the noise target is used up before flicker, CMFB and bias noise.
     - serious
     - The sizing code budgets noise per device group, checked with .noise on the schematic before layout.
     - the per-group noise budget in doc/sizing.rst, and the noise bench with ``benches/noise_groups.py``, which prints the same groups from .noise of the schematic in ``signoff run signoff/olive_ladder.toml`` in ``make test``; the two sit side by side in doc/gmc_integrator.rst. The stretch row input_noise is met at four corners and missed at ss_hot (101.2 nV/rtHz against 100 after extraction), listed as ``olive:integrator:stretch:input_noise``
   * - R8
     - Forty clean Monte Carlo samples bound the failure rate only below 7.2 %, and 500 below 0.6 %, which shows no 3 sigma.
     - serious
     - ``make mc`` reports mean and sigma of gout_ns at each V_C and checks that the mean less 3 sigma stays positive.
     - ``make mc`` (``benches/mc_report.py``, doc/monte_carlo.rst), 500 samples at tt on the extracted layout in the run of 2026-12-24: the mean less 3 sigma of gout_ns is 7.05 nS, 25.9 nS and 62.4 nS at V_C = 1.4 V, 1.8 V and 2.2 V, and no sample is at or below 0, which bounds the failure rate below 0.6 %. The same run finds one sample of the 500 below the 30 dB of dc_gain with free outputs (29.11 dB, sample 131). With the offset nulled, as in a filter, the least is 43.96 dB (sample 166, the ac_nulled bench)
   * - R9
     - Under the locked row ``olive_ladder:*`` a row that was met could fail again and still read as open.
     - serious
     - The project's pending list names each failing item. ``signoff`` itself notes that a bare ``olive_ladder:*`` covers nothing.
     - ``signoff/pending``, which holds only named rows, and ``signoff lock``, which passes on it
   * - R10
     - The cmim_spacing patch would be stopped by the primitive's own spacing check, so no GDS would be written and DRC would fail on a missing file.
     - serious
     - The patch cuts the spacing in the draw procedure and removes the spacing limit from the check in the same patch.
     - the fault cmim_spacing (``tests/faults/cmim_spacing.patch``), which ``signoff run`` plants in a copy and rebuilds with ``make build/gds/cmim_pair.gds``. Its DRC reports MIM.b on cmim_pair and no other rule.
   * - R11
     - A DC sweep of a few millivolts resolves g_out only to about the simulator's current tolerance.
     - minor
     - g_out is the real part of the output admittance from an AC run at 1 Hz.
     - the gout bench, which takes the real part of the admittance at 1 Hz through one floating source, run by ``signoff run signoff/olive_ladder.toml`` in ``make test``
   * - R12
     - A symmetric netlist cannot show a latch, and differential recovery takes about 37 us.
     - minor
     - The startup bench seeds a 1 mV input offset and prints a latch as a failure.
     - the startup bench (``xschem/tb_startup.sch``), which seeds 1 mV and prints a final output above 1 V as a settling time of 1000 us, run by ``signoff run signoff/olive_ladder.toml`` in ``make test`` (9.9 us at every CI corner after extraction), and the latching stand-in of ``tests/python/test_benches.py``, which the bench prints as 1000 us
   * - R13
     - At 3.6 V an output pulled low puts about 3.4 V across MP2 and MC1, above the hv rating, and no check looks at device voltages.
     - minor
     - The crossings and the high-supply run report the largest device voltages.
     - the devvolt bench of ``make crossings`` (``benches/device_voltages.py``, doc/crossings.rst, run of 2026-12-24), which also holds each output at vss in turn. In normal operation no device sees more than 3.09 V at any crossing. With an output held at vss the whole supply lies across MIA and MC1A, 3.6 V at tt_3v6 and ff_cold_3v6, above the 3.3 V rating, which stays open as ``olive:crossings:device_vds``, ``device_vgs`` and ``device_pulled`` at both crossings
   * - R14
     - The filter at g_m = 20 uS needs about 150,000 um2 of MIM, 86 % of the kit's recommended area per chip.
     - minor
     - Stated in the budgets, and the filter's g_m level is settled from noise and MIM area before its layout.
     - open: the filter datasheet and the later filter layout

Second review
-------------

A second reading of the plan and the specification, with nothing simulated, found four more cases. Each holds for the plan. Where the part that a case touches is not built yet, its rule is written here and the case stands as a named row in ``signoff/pending`` until a test covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - S1
     - The conventions do not say which output Ia is drawn from. If outp rises with inp, a termination wired inp to outp and inn to outn is a negative resistance. Negating both terminations of the ladder turns H(s) into -H(-s), which has the same magnitude and a delay of the opposite sign, so cutoff, ripple and delay spread all pass while the poles sit in the right half-plane. The VGA load has the same fault.
     - serious
     - Ia is drawn from outn and Ib from outp, so a positive input gives a positive v_out and a positive DC gain. A termination or VGA load is wired crosswise (inp to outn, inn to outp), which makes it the resistor 1/g_m. The filter and VGA benches add a transient from a seeded offset that must decay, and the Verilog-A comparison checks the sign of g_m.
     - ``tests/python/test_benches.py``, which runs the ac, tune and startup benches on stand-ins of both signs and on the block at tt: a positive input gives a positive v_out, g_m and DC gain. ``make check-model`` holds the sign of the Verilog-A model's g_m equal to the extracted block's at every CI corner, and ``tests/python/test_model.py`` holds that a copy of the model with ``tests/faults/model_sign.patch`` applied fails it. open: ``olive:filter:benches:seeded_decay`` and ``olive:vga:benches:seeded_decay``
   * - S2
     - The NRL ratio is chosen at the CI corners only, but the cancelled fraction is largest where the load current is least (ss at -40 C, V_C = 1.4 V), which is a crossing. The crossings run only the supply bench, whose operating point looks normal with a negative g_out, so a latching integrator would pass them.
     - serious
     - Every crossing also runs the gout bench at V_C = 1.4 V, 1.8 V and 2.2 V and fails on a negative value, and the ratio choice takes its worst case over the crossings too.
     - the ratio rule of the sizing code, which takes its worst case over the five CI corners and the five crossings at V_C = 1.4 V, 1.8 V and 2.2 V (doc/sizing.rst), and ``make crossings`` (``benches/crossings_report.py``), which runs the gout bench on the extracted layout at seven crossings and the CI corners at the three V_C and fails on a value that is not positive. The least at a crossing is 19.1 nS (ss_hot_3v0, V_C = 1.4 V) in the run of 2026-12-24 (doc/crossings.rst)
   * - S3
     - With both outputs held at 1.65 V, a source that copies the mean of outp and outn always gives 1.65 V, so thd_self_cm_pct equals thd_pct and gm_self_cm_us equals gm_us whatever the block's own output common mode is.
     - serious
     - The self-common-mode runs of the tune and thd benches join outp and outn through one floating 0 V source and leave the common mode free. Ia - Ib is twice that source's current.
     - the tune and thd benches, whose second instance joins its outputs through one floating 0 V source and takes its inputs about its own output common mode (gm_self_cm_us, thd_self_cm_pct), run by ``signoff run signoff/olive_ladder.toml`` in ``make test``. Ia - Ib is twice the source's current
   * - S4
     - M5a and M5b each need their NWell tied to their own source, which moves with the signal. One NWell for every PMOS would short both sources to each other and to the load wells, and tying the wells to vdd instead raises V_Teq through body effect.
     - serious
     - matched_pair has a form wells that puts each PMOS in an NWell of its own, tied to its source, with 1.80 um (NW.b1) between the wells. The integrator layout must use it for M5.
     - the cell gmc_m5 of ``layout/gmc_integrator.tcl``, a matched_pair in form wells whose NWells are tied to ya and yb. ``signoff run signoff/olive_ladder.toml`` in ``make test`` passes drc and lvs on the integrator (lvs compares each device's bulk, so a well on the wrong net fails it), and every row after extraction

Review of the changed composite
-------------------------------

The plan's composite was changed after a feasibility run, and one more reviewer worked the new composite against the load, the budgets and the benches. Each case below is entered with what this repository now does about it. The figures quoted as covered come from ``make sizing`` (doc/sizing.rst), ``make second-opinion`` (doc/second_opinion.rst) and the benches of ``signoff run signoff/olive_ladder.toml`` in ``make test`` (doc/gmc_integrator.rst). The bench figures are after extraction of this commit's layout, the others on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - A PMOS follower that lifts M3's gate also lifts its source, so M3 sits in triode at V_C = 1.8 V and deeper at 2.2 V, with output conductance that no NRL ratio can cancel.
     - serious
     - M3's gate stays at V_C. Its source X follows node A through the PMOS follower M5 and the NMOS follower M4, which the sink I_B feeds.
     - the schematic, and the second opinion, which keeps M3 saturated at V_C = 1.4 V with the input at its peak and M4 carrying current at 2.2 V, at ss_hot and ff_cold
   * - C2
     - M3 leaves saturation once the opposite output falls below V_C - V_T3, and the held outputs of the thd and tune benches hide it. At an output common mode of 1.24 V the gain drops to 21 dB to 27 dB at V_C = 2.2 V.
     - serious
     - The output common mode is designed at 1.8 V and held over V_C by the replica injection of R4. The sizing report lists V_C - V_T3 beside the output common mode at every corner and crossing.
     - the headroom table of doc/sizing.rst, and the ac and gout benches with free outputs at V_C = 2.2 V in ``signoff run signoff/olive_ladder.toml`` in ``make test``: 44.8 dB to 44.9 dB and 59.5 nS to 110 nS after extraction at the CI corners. ``make crossings`` runs the same benches at seven crossings (doc/crossings.rst, run of 2026-12-24): the least DC gain is 40.2 dB, at ff_hot_3v0 and V_C = 2.2 V, where the 3.0 V supply puts the output common mode at 1.59 V, 0.2 V below its lowest at the CI corners
   * - C3
     - The follower chain puts the V_T of M3, M4 and M5 and the sink mismatch in series with the signal, about 9 mV of offset sigma with small devices.
     - serious
     - The sizing code budgets the offset of every device group. The followers take their gate area from an offset share, and M1, M2 and M3 are stacks of two 10 um devices.
     - the offset budget in doc/sizing.rst, and the offset bench over 40 fixed-seed mismatch samples at tt in ``signoff run signoff/olive_ladder.toml`` in ``make test``: 1.34 mV sigma after extraction, inside the stretch row offset_sigma (4 mV)
   * - C4
     - The chain and the sinks add 76 nV/rtHz at 100 kHz, mostly flicker, and even with four times the area the chain gives 53 nV/rtHz.
     - serious
     - The noise budget holds thermal and flicker noise of every device, with the kit's flicker exponent. The followers run at about 30 uA, and M4, M5 and the sinks are wide.
     - the noise budget in doc/sizing.rst, and the noise bench at the five CI corners in ``signoff run signoff/olive_ladder.toml`` in ``make test``, with each group beside the budget in doc/gmc_integrator.rst: 78.8 nV/rtHz at tt, 101.2 at ss_hot after extraction, where the stretch row input_noise is missed (``olive:integrator:stretch:input_noise``)
   * - C5
     - With 80 uA sinks the core draws about 211 uA with every bias leg, against 200 uA in the targets.
     - minor
     - The sinks carry 42 uA at tt, and every bias leg is listed in the supply budget.
     - the supply budget in doc/sizing.rst, and the supply bench in ``signoff run signoff/olive_ladder.toml`` in ``make test``: 167 uA to 214 uA after extraction at the CI corners
   * - C6
     - A dV_A/dV_in of 0.5 does not cancel the input common mode, because M1's body effect also changes I_1.
     - minor
     - Kn2/Kn1 is chosen numerically for zero dg_m/dV_cm at tt and V_C = 1.8 V, with the body effect, the triode gain of M2 and the finger widths in the model. The residual slope is reported at 1.4 V and 2.2 V.
     - doc/sizing.rst, and the tune bench's gm_self_cm_us in ``signoff run signoff/olive_ladder.toml`` in ``make test``, which differs from gm_us by 1 % at tt (doc/gmc_integrator.rst)

   * - F1
     - The prototype's ripple is exactly the row's 1 dB, and the integrator's excess phase at 138 kHz raises the ladder's Q. The realised ripple was 1.07 dB to 1.16 dB over the CI corners at V_C = 1.8 V.
     - serious
     - An rppd resistor in series with each node's MIM gives phase lead, R C equal to the integrator's excess delay at tt, and the node capacitances are predistorted to at most 0.9 dB of ripple at every CI corner. The prototype and its test against scipy stay as they are.
     - ``sizing/sfg.py`` (``make sfg``, doc/elliptic_lpf.rst), whose fit predicts 0.851 dB to 0.870 dB at V_C = 1.8 V over the CI corners from the integrator's extracted figures, and ``tests/python/test_sfg.py``, which also compares the graph with an ngspice run of the same graph from the Verilog-A model. The lpf_ac bench measures the inband_ripple row, on the schematic in ``signoff run`` and with the extracted integrator in ``make lpf-extracted``: 0.852 dB to 0.871 dB over the CI corners with the extracted integrator, 0.878 dB to 0.892 dB on the schematic (run of 2026-12-24)
   * - F2
     - The filter's input-referred noise is about 1.4 times one integrator's, 133 nV/rtHz at tt, and scaling g_m and every capacitor to reach 100 nV/rtHz needs 1.45 times the kit's recommended MIM area per chip.
     - serious
     - A filter noise bench at 10 kHz and 100 kHz and the stretch row filter_input_noise. Lower noise per unit g_m is sought in the filter's own integrator rather than in more g_m.
     - the lpf_noise bench (doc/elliptic_lpf.rst) in ``signoff run`` and with the extracted integrator in ``make lpf-extracted`` (run of 2026-12-24): 127.9 nV/rtHz at 100 kHz at tt, about 1.6 times one integrator's, with a hand calculation from the instances in ``tests/python/test_lpf.py``. The row filter_input_noise is missed at four corners, listed as ``olive:filter:filter_input_noise``
   * - F3
     - The node-capacitance rule left out the input capacitance of the instances that read each node. The band edge fell 2.9 % below 138 kHz at tt, and fc_low at ff_cold moved past its row.
     - serious
     - A node's added MIM is its prototype capacitance less the extracted output capacitance of every joined output and the input capacitance of every reader, each taken on the extracted block at the node's common mode. The edge at tt must lie within 1 % of 138 kHz.
     - ``sizing/filter_cell.py`` (``make filter-cell``), which measures both capacitances at the block's own output common mode, and ``tests/python/test_sfg.py``, which holds the sum at each node against a hand count and the edge at tt within 1 %
   * - F4
     - Node L peaks 7.1 dB above the input near the band edge. At 0.8 Vpp, V_C = 2.2 V and 180 kHz it dips below V_C - V_T3, and the filter's THD rose to 0.19 % to 0.62 %.
     - minor
     - The filter's THD bench prints every internal node's lowest and highest voltage, and the headroom table covers the internal nodes.
     - the lpf_thd bench on the filter's schematic, at tt in ``make test`` and at every CI corner and three V_C in ``make lpf-thd`` (run of 2026-12-24): 0.169 % at 0.8 Vpp at tt, at most 0.498 % (ff_cold, 1.4 V), node nl from 1.42 V to 2.26 V, and the least headroom 183 mV above the floor of the M3 and M1 devices (output, fs, 2.2 V)
   * - F5
     - The filter's DC gain is 0 dB, so a seeded input offset stays at the output and the planned seeded-decay case could not pass.
     - minor
     - The decay bench starts from a differential initial condition on the internal nodes with the input at zero, and passes when every node falls below 1 % of its seed within 20 time constants.
     - the lpf_decay bench and the project's row filter_seeded_decay in ``signoff run``, with the fault lpf_termination_straight, and ``make lpf-extracted``: every node falls to 1 % of a 10 mV seed in 12.6 us to 32.8 us over the CI corners (run of 2026-12-24), and the fault makes the output oscillate at about 12 mV. For the VGA the vga_decay bench and ``make check-vga-decay``, with the fault vga_load_straight: the output decays to 1 % in 0.55 us to 1.19 us
   * - F6
     - The VGA's gain follows the ratio of the two g_m values, not of the two V_C values, and at its largest gain a 0.8 Vpp input drove the output to 1.91 Vpp with 1.18 % THD.
     - minor
     - The gain is stated as g_m1/g_m2, and the VGA's THD at a stated output swing, with gain and bandwidth over a grid of V_C pairs.
     - the vga_gain, vga_thd and vga_decay benches (doc/gm_vga.rst), on the VGA's schematic in ``signoff run`` and ``make vga-figures`` (run of 2026-12-24): the gain over a 5 by 5 grid of V_C pairs, +7.61 dB to +8.29 dB at the highest pair, and the THD at 0.8 Vpp differential output, 0.157 % to 0.284 % with 0.31 Vpp to 0.34 Vpp at the input
   * - F7
     - The MIM corner (+10 % and -9.8 %) widens the cutoff's spread beyond the g_m spread, and the stopband fell short of the prototype's 40 dB.
     - minor
     - Stated. The cutoff rows are stretch, on-chip V_C tuning is a later release, and the stopband is printed.
     - the lpf_ac and lpf_tune benches (doc/elliptic_lpf.rst) with the extracted integrator: the edge at V_C = 1.8 V spans 93.7 kHz to 217.3 kHz over the CI corners and the stopband 38.79 dB to 38.96 dB (run of 2026-12-24). The cutoff misses cutoff_low at ff_cold and cutoff_high at ss_hot, both listed in ``signoff/pending``
   * - F8
     - The joined CMFB loops put the node common modes below a lone instance's, and at ff, 85 C and 3.0 V only 55 mV to 75 mV above V_C - V_T3 at V_C = 2.2 V.
     - minor
     - The crossings also run the filter's ac bench.
     - open: ``make crossings`` runs lpf_ac and lpf_supply at the seven crossings on the filter's schematic (doc/crossings.rst, run of 2026-12-24). At ff_hot_3v0 the nodes sit at 1.617 V to 1.623 V over V_C, and the lowest at any crossing is 1.611 V (ss_hot_3v0, V_C = 2.2 V). Without mismatch every node sits at a lone instance's common mode, so the drop of the joined loops and the margin to V_C - V_T3 are not measured yet (``olive:filter:crossings``)
   * - V1
     - The node capacitances were scaled by area from one small cap_cmim unit, and the kit's model has a perimeter term, so every bank of large units is about 0.8 % below its table value and the filter's edge about 0.6 % high.
     - not graded
     - Each array is computed from the kit's model with its area and perimeter terms at each corner, and one bank is compared with ngspice.
     - ``sizing/cmim.py``, used by ``sizing/sfg.py`` for every node array, and ``tests/python/test_lpf.py``, which holds the drawn c_n1 array against an ngspice run of the same units at tt within 0.5 %
   * - V2
     - The Monte Carlo DC-gain miss comes from the open-loop bench, not the block: the free-output gain falls below 30 dB once the sample's input offset passes about 5.5 mV.
     - not graded
     - The gain is also measured with the offset nulled, beside the free-output figure.
     - the ac_nulled bench in ``make mc`` (doc/monte_carlo.rst), 500 samples at tt. The make mc run of 2026-12-24, before the pins were moved to the block's edge, gave a nulled gain of at least 43.96 dB
   * - V3
     - The LEF's input pins lay under the capacitor sheet, walled in by obstructions, so no router could reach them.
     - not graded
     - Every signal port is brought to the block's edge.
     - every pin of ``lef/gmc_integrator.lef`` is a Metal4 track that ends on the macro's boundary, and ``tests/python/test_lef.py`` fails a pin one grid step short of the edge or walled in
   * - V4
     - In this topology a size in which the NRL carries the gain loses g_out over mismatch: short NRL channels give a g_ds that is flat over V_C, but devices that small spread g_out far beyond its mean at V_C = 1.4 V.
     - not graded
     - A study with three recorded attempts decides whether nrl_removed can be closed.
     - doc/nrl_study.rst (``make nrl-study`` of 2026-12-25, schematic): short NRL channels give a g_out sigma of 211 nS at today's current and 175 nS with a 52 uA sink at each output, and a triode string across the outputs catches the fault with a sigma of 4.9 nS but misses dc_gain_vc_range. No design holds every row, so nrl_removed stays out of reach in ``signoff/pending``
   * - V5
     - The Verilog-A model holds V_C at the ends of its fitted range, and between its fit points its f_u differs by up to about 4.5 %.
     - not graded
     - The model is checked between its fit points and at sf and fs.
     - ``make check-model`` in ``make test``, at V_C = 1.6 V and 2.0 V at tt and at sf and fs. Its THD at tt and 1.6 V is 0.537 times the block's, which is listed as ``olive:model:thd:tt:1.6``
   * - N1
     - Taken from the plan's early tune table, gate-oxide nodes left both tuning rows about 17 % short. With the measured g_m ratio the project's own study predicts both rows met, but by only 1.2 %, and the filter's own wiring takes part of that.
     - serious
     - The measured tune table replaced the early one. The filter's wiring is counted as fixed capacitance at each node, and the node scale is placed where cutoff_low and cutoff_high have equal margins.
     - ``sizing/sfg.py --nodes gate`` with 60 fF of estimated wiring per node side, and ``make gate-check`` (attempt 5 of doc/filter_tuning.rst): both rows are met with the extracted integrator, with about 1 % of margin each. The gate design was not adopted, because its THD passes the MIM design's 0.5 % at ff_cold and V_C = 1.4 V
   * - N2
     - A V_C-tracking share breaks the headroom rule: with its channel at 0.41 V_C a unit's threshold sits near 1.7 V, and over a cycle of node nl its capacitance swings between 0.098 pF and 0.42 pF.
     - serious
     - Every node unit has its channel on vss, and no tracking share is drawn.
     - ``sizing/sfg.py --nodes gate`` draws every unit with drain, source and bulk on vss (``xschem/elliptic_lpf.py``). The gate units' margin over their threshold is not measured per unit, because the gate design was not adopted (doc/filter_tuning.rst, attempt 5)
   * - N3
     - The V_C loop at ss_hot would need V_C near 2.34 V with the early g_m, where M3 enters triode, and with the clock absent the loop runs V_C to a rail.
     - serious
     - The loop's output is clamped to 1.4 V to 2.2 V and held at 1.8 V on clock loss, with rows for lock, ripple, settling, edge error and clock loss.
     - open: on-chip V_C tuning is a later release (``olive:later:vc_tuning``)
   * - N4
     - From the plan's early table the VGA's gain would span only about +4.5 dB.
     - refuted
     - None. The measured VGA gives +7.61 dB to +8.29 dB and -7.83 dB to -8.53 dB over the CI corners.
     - vga_gain at every CI corner on the VGA's schematic in ``signoff run``, and the extracted VGA once it is laid out
   * - N5
     - A size check against the oxide's 4.65 fF/um2 rejects the 10 um unit (4.34 fF/um2) and every sg13_lv_nmos unit.
     - minor
     - The check bounds the unit's side from 5 um to 20 um, where the model's density stays within 2 % of the 10 um unit's, and takes its reference from the model.
     - the check of ``layout/primitives/moscap_array.tcl`` with its Tcl tests of sides just inside and outside both bounds, and ``make check-moscap``, which measures the extracted unit against ``sizing/moscap.toml`` and the oxide. The sg13_lv_nmos reference comes with the 1.2 V primitives, a later release
   * - N6
     - The filter's gate area was understated: 176.6 pF of grounded MIM needs about 41,400 um2 of gate at the model's density at the lowest node voltage, not 37,000 um2.
     - minor
     - The gate area is taken from the model's density at the node's common mode and the drawn unit count.
     - the gate design's tables (``sizing/gate_runs/elliptic_lpf.tables``) state 36,600 um2 of gate for 366 units of 10 um by 10 um, because the extracted integrator's own output and input capacitance and the wiring are taken off the node capacitance first, and ``tests/python/test_lpf.py`` holds the stated area equal to the units that the schematic writer draws
   * - N7
     - The filter's noise is 1.6 times one integrator's, so the row needs about 61 nV/rtHz per integrator at today's g_m, and removing MI's share still leaves about 67 nV/rtHz.
     - minor
     - The plan no longer expects degeneration to close the row. The filter's noise study weighs about 1.7 times the g_m and capacitance per node against supply current and area.
     - open: the filter's noise study is not done. ``make lpf-extracted`` measures filter_input_noise at the CI corners, and doc/nrl_study.rst names the change that would close the integrator's own input_noise row at ss_hot
