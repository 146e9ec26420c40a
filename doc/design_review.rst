Design review
=============

The architecture was reviewed before design work began, by reviewers who had only the requirements and the plan. Each finding below is a failing case that they showed, with the fix that the plan took. The last column says what in this repository covers the finding now. A finding marked open is not covered yet, and the area that will cover it is named.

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
     - open: the gout bench and its resistor test, with the integrator benches
   * - R2
     - A plain series hv NMOS and PMOS has V_Teq near 1.45 V and carries only nanoamperes at V_C = 1.8 V, so tuning and THD fail.
     - serious
     - The composite follows the paper's cited low-voltage square-law reference, with I_B lowering V_Teq and the M5 NWell tied to its source.
     - open: the sizing second opinion, with the integrator sizing
   * - R3
     - Without the NRL the block already reaches 37 to 46 dB, so the cancelling ratio lies within 0.6 % to 1.6 % of 1, and mismatch and V_C move it by as much.
     - serious
     - The ratio is set by finger width at the worst corner, V_C and 3 sigma, with large NRL devices in one quad. The gain at Kp2 = Kp1 is reported.
     - open: the sizing corner report and the fault nrl_removed
   * - R4
     - The output common mode follows V_C (1.94 V, 1.65 V and 1.24 V in a hand model), and benches that hold the inputs at 1.65 V do not see it.
     - serious
     - The load current is held nearly constant over V_C, and the gout, tune and thd benches print a figure at the block's own output common mode.
     - open: the stretch rows output_common_mode, gout_positive_self_cm and thd_self_cm
   * - R5
     - Each output carries 0.15 pF to 0.5 pF of device capacitance beside the MIM, so f_u lies 25 % to 50 % below g_m/(2 pi 0.5 pF).
     - serious
     - C is taken per corner from the MIM, the operating point and the extracted wiring, and g_m from the same operating point.
     - open: the ugf_vs_gm check
   * - R6
     - ``make`` ran the sign-off and CI ran it again, which put CI near 95 minutes against 60, and a report test on a fresh clone found no report.
     - serious
     - ``make`` only builds. ``make signoff`` runs ``signoff run`` once. ``make test`` waits for one run through a file dependency on ``build/signoff.out``, so a stale or missing report is made again before any test reads it.
     - ``.ci/run`` on a clean clone, which runs ``make test`` once and judges the verdict from the last line of that one run
   * - R7
     - The four NRL devices add 57 to 64 nV/rtHz at the input, so the noise target is used up before flicker, CMFB and bias noise.
     - serious
     - The sizing code budgets noise per device group, checked with .noise on the schematic before layout.
     - open: the input_noise row and the per-group budget
   * - R8
     - Forty clean Monte Carlo samples bound the failure rate only below 7.2 %, and 500 below 0.6 %, which shows no 3 sigma.
     - serious
     - ``make mc`` reports mean and sigma of gout_ns at each V_C and checks that the mean less 3 sigma stays positive.
     - open: ``make mc`` and its report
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
     - open: the gout bench
   * - R12
     - A symmetric netlist cannot show a latch, and differential recovery takes about 37 us.
     - minor
     - The startup bench seeds a 1 mV input offset and prints a latch as a failure.
     - open: the startup row
   * - R13
     - At 3.6 V an output pulled low puts about 3.4 V across MP2 and MC1, above the hv rating, and no check looks at device voltages.
     - minor
     - The crossings and the high-supply run report the largest device voltages.
     - open: ``make crossings``
   * - R14
     - The filter at g_m = 20 uS needs about 150,000 um2 of MIM, 86 % of the kit's recommended area per chip.
     - minor
     - Stated in the budgets, and the filter's g_m level is settled from noise and MIM area before its layout.
     - open: the filter datasheet and the later filter layout

Second review
-------------

A second reading of the plan and the specification, with nothing simulated, found four more cases. Each holds for the plan. The parts that the first three touch are not built yet, so their rules are written here and each case stands as a named row in ``signoff/pending`` until a test covers it.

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
     - open: ``olive:filter:benches:seeded_decay``, ``olive:vga:benches:seeded_decay`` and ``olive:view:verilog_a:sign``
   * - S2
     - The NRL ratio is chosen at the CI corners only, but the cancelled fraction is largest where the load current is least (ss at -40 C, V_C = 1.4 V), which is a crossing. The crossings run only the supply bench, whose operating point looks normal with a negative g_out, so a latching integrator would pass them.
     - serious
     - Every crossing also runs the gout bench at V_C = 1.4 V, 1.8 V and 2.2 V and fails on a negative value, and the ratio choice takes its worst case over the crossings too.
     - open: ``olive:crossings:gout`` and ``olive:sizing:nrl:crossings``
   * - S3
     - With both outputs held at 1.65 V, a source that copies the mean of outp and outn always gives 1.65 V, so thd_self_cm_pct equals thd_pct and gm_self_cm_us equals gm_us whatever the block's own output common mode is.
     - serious
     - The self-common-mode runs of the tune and thd benches join outp and outn through one floating 0 V source and leave the common mode free. Ia - Ib is twice that source's current.
     - open: ``olive:integrator:schematic:self_cm_benches``
   * - S4
     - M5a and M5b each need their NWell tied to their own source, which moves with the signal. One NWell for every PMOS would short both sources to each other and to the load wells, and tying the wells to vdd instead raises V_Teq through body effect.
     - serious
     - matched_pair has a form wells that puts each PMOS in an NWell of its own, tied to its source, with 1.80 um (NW.b1) between the wells. The integrator layout must use it for M5.
     - the sample mp_pmos_wells, which passes drc and lvs in ``signoff run``. The integrator layout is open as ``olive:integrator:layout:m5_wells``
