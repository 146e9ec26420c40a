gmc_integrator
==============

``gmc_integrator`` is a fully differential Gm-C integrator for IHP SG13G2 thick-oxide devices at 3.3 V. It is built from a series composite transconductor whose g_m is tuned by the control voltage V_C, a negative-resistance load (NRL) with triode common-mode feedback, a self-contained bias reference and 2 x 0.5 pF of cap_cmim. It follows section 2.1 and figure 2 of "Design of a low-voltage CMOS Gm-C continuous-time filter".

This guide covers the schematic, the layout and the benches. Every row of the specification is measured on the netlist that the sign-off extracts from the layout, with the schematic's worst figure beside it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp, inn
     - input
     - differential input, common mode 1.65 V
   * - outp, outn
     - output
     - differential output, common mode set by the block near 1.8 V
   * - vc
     - input
     - g_m control, 1.4 V to 2.2 V, nominal 1.8 V
   * - vdd
     - supply
     - 3.3 V
   * - vss
     - supply
     - 0 V, also the substrate

The symbol is ``xschem/gmc_integrator.sym`` and the schematic ``xschem/gmc_integrator.sch``. ``make`` netlists the schematic into ``build/schematic/gmc_integrator.spice``.

``make`` also writes the block's LEF abstract ``build/lef/gmc_integrator.lef`` from the GDS with Magic, and ``lef/gmc_integrator.lef`` is its committed copy, which ``make lef`` renews after a layout change. The macro is 108.26 um by 134.08 um, the bounding box of the GDS. Each pin is the Metal4 track that carries the port's label, run out to the left or right edge of the macro, and is given below in the layout's own coordinates, whose origin lies 2.24 um right of and 1.27 um above the macro's lower left corner. Obstructions cover the rest of the metal from Metal1 to TopMetal1 and leave each pin's row open from the pin to the edge. Metal4 is a vertical layer in the kit's technology LEF, so a router either runs the last stretch to a pin on Metal4 against its preferred direction or drops onto it from Metal3 or Metal5 in the margin of at least 3.5 um between the edge and the obstructions of those layers. ``tests/python/test_lef.py`` fails when a pin does not reach the edge or an obstruction of its own layer covers its end there.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
     - layer
     - x (um)
     - y (um)
     - edge
   * - inp
     - input
     - signal
     - Metal4
     - -2.24 to 51.75
     - 94.05 to 94.35
     - left
   * - inn
     - input
     - signal
     - Metal4
     - -2.24 to 52.35
     - 93.45 to 93.75
     - left
   * - outp
     - output
     - signal
     - Metal4
     - 1.70 to 106.02
     - 99.45 to 99.75
     - right
   * - outn
     - output
     - signal
     - Metal4
     - 1.70 to 106.02
     - 100.05 to 100.35
     - right
   * - vc
     - input
     - signal
     - Metal4
     - 58.65 to 106.02
     - 43.65 to 43.95
     - right
   * - vdd
     - inout
     - power
     - Metal4
     - -2.24 to 73.35
     - 109.65 to 109.95
     - left
   * - vss
     - inout
     - ground
     - Metal4
     - -2.24 to 73.35
     - 62.25 to 62.55
     - left

Sign and scale
--------------

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - g_m
     - (Ia - Ib) / (V_inp - V_inn), in uS
   * - Ia, Ib
     - Ia is drawn from outn and Ib from outp, so a positive input gives a positive v_out. A termination or load instance is wired crosswise (inp to outn, inn to outp), which makes it the resistor 1/g_m.
   * - v_out
     - V_outp - V_outn
   * - g_out
     - net differential output conductance seen by a floating source between outp and outn, sign kept, so a 10 MOhm resistor in place of the block reads +100 nS
   * - DC gain
     - g_m / (2 g_out), because the floating source sees the two output nodes in series
   * - unity-gain frequency
     - f_u = g_m / (2 pi C) with C the capacitance of one output: 0.5 pF of MIM and about 0.4 pF of device capacitance

Operation
---------

Each side has a series composite of two NMOS stacks, M1 over M2, with the input on both gates. Node A between them sits at K_T (V_in - V_Tn) with K_T near 0.5, so the composite's g_m barely moves with the input common mode. M1's drain is the opposite output.

The tuning branch M3 has its gate at V_C and its drain at the same output as M1's. Its source X follows node A through a PMOS follower M5 (in its own NWell, tied to its source) and an NMOS follower M4, which the sink MS feeds. The differential current therefore goes with (K_n / 2)(V_C - V_Teq), and V_C sets g_m: about 11 uS at 1.4 V, 20 uS at 1.8 V and 28 uS at 2.2 V at tt.

The M3 branch draws a common-mode current that rises with V_C. A quarter-size replica of that branch (M3R, M4RA, M4RB, MSR) feeds the PMOS diode MD, and the mirror MIA and MIB copies its current into each output, so the load carries only the composite's current and the output common mode stays within a few millivolts over V_C.

The load is the NRL quad: diode-connected MP1A and MP1B and cross-coupled MP2A and MP2B on a common source node S. The triode pair MC1A and MC1B connects vdd to S, with its gates on the outputs, and sets the output common mode. The drawn ratio Kp2/Kp1 = 0.995 keeps g_out positive at every corner, V_C and 3 sigma of NRL mismatch; doc/sizing.rst gives the rule and its figures.

An rppd string of 16 segments from vdd into the diode MB0 sets the reference current, which MS, MSR and the PMOS bias leg (MSP, MPD, MP5) copy. Four cap_cmim units of 9.08 um per output go from the output to vss.

Layout
------

``layout/gmc_integrator.tcl`` draws the block from the library's primitives, reading the same size table as the schematic (``sizing/gmc_integrator.sizes``), and ``make`` writes ``build/gds/gmc_integrator.gds``. A fault patch or a new sizing therefore changes one table, and LVS holds the schematic and the layout to it.

.. figure:: pictures/gmc_integrator.png

   The integrator, with the PMOS region at the top and the capacitor array over the NMOS region.

.. figure:: pictures/gmc_integrator.svg

   The schematic that the layout is held to (``xschem/gmc_integrator.sch``), exported by xschem.

.. figure:: pictures/tb_ac.svg

   The ac testbench (``xschem/tb_ac.sch``), exported by xschem. The other seven testbenches follow the same pattern.

Each row below is one primitive in a cell of its own. The NMOS rows, the M5 wells and the reference string sit in one ptap guard ring, and the PMOS rows in one ntap guard ring whose NWell is tied to vdd. Each M5 well has a closed ntap ring of its own, tied to the follower's source.

.. list-table::
   :header-rows: 1

   * - cell
     - primitive
     - devices
   * - gmc_m1_upper, gmc_m1_lower
     - matched_pair, split sources
     - M1A1 and M1B1, then M1A2 and M1B2, the two halves of the M1 stacks
   * - gmc_m2_upper, gmc_m2_lower
     - matched_pair
     - M2A1 and M2B1, then M2A2 and M2B2 on a shared source at vss
   * - gmc_m3_upper, gmc_m3_lower
     - matched_pair, split sources
     - M3A1 and M3B1, then M3A2 and M3B2
   * - gmc_m4
     - matched_pair, split sources
     - M4A and M4B
   * - gmc_m5
     - matched_pair, form wells
     - M5A and M5B, each in an NWell tied to its own source (ya, yb)
   * - gmc_sinks_1, gmc_sinks_2
     - mirror
     - MB0 (one finger in each row), MSA and MSB (four fingers each in each row)
   * - gmc_bias
     - matched_pair
     - MSR and MSP
   * - gmc_m4r, gmc_m3r
     - matched_pair, one finger
     - M4RA and M4RB, then M3R1 and M3R2
   * - gmc_follower_1, gmc_follower_2
     - mirror
     - MPD (one finger in each row), MP5A and MP5B (two fingers each in one row, four in the other)
   * - gmc_injection
     - mirror
     - MD, MIA and MIB
   * - gmc_nrl
     - matched_pair, form quad
     - MP1A, MP1B, MP2A and MP2B
   * - gmc_cmfb
     - matched_pair
     - MC1A and MC1B
   * - gmc_reference
     - rppd_string
     - R1 to R16, with a dummy at each end
   * - gmc_capacitors
     - cmim_array
     - CA1 to CA4 and CB1 to CB4 in one row ABBAABBA, with a dummy ring

Every row runs its drain and source buses over the fingers where the finger width holds them (all but the two M2 rows) and has dummies 1 um long, and the two wide mirrors are split over two rows, each with its own diode finger and its own centroid. The rows are packed in shelves, the wide ones alone and the short ones in columns beside the reference string.

The capacitor array lies over the NMOS region. Its Metal5 bottom plate is one sheet at vss, so every wire below it is shielded from both top plates, and no output wire passes over a capacitor of the other side. Both plate spines run the full height of the array.

The block is routed on two layers above the primitives. Each net has one horizontal Metal4 track, and each bus or rail of the net rises to it on a vertical Metal3 drop (through via1 as well where the pin is a Metal1 rail). The capacitor's spines and sheet take a via stack straight up from the track where it passes under them. outp and outn are routed as a pair: their tracks lie one pitch apart over the same length, reaching spine A at one end and spine B at the other, and each instance's two output buses get drops side by side. Each port's track then runs on to an edge of the block, inp, inn, vdd and vss to the left and outp, outn and vc to the right, and the port is labelled on the whole track in the top cell.

The first floorplan, drawn with the primitives as they were, covered 27,202 um2 in the sign-off's area figure. Buses over the fingers and 1 um dummies brought the bounding box to 20,954 um2 (read from that step's GDS with KLayout), and the split mirrors and the packed shelves to 14,403 um2 in the sign-off's figure. The closed ntap rings round the two M5 wells, drawn for the guard-ring rule, raised it to the figure in the table of rows below, under the 15,000 um2 of the area row.

Benches
-------

Every bench is an xschem testbench in ``xschem/``, which ``make`` netlists into a plain ngspice deck in ``build/benches/`` beside the kit's ``.spiceinit``. Each deck instantiates the block by name, feeds it from ``{vdd}`` and takes V_C from ``{vc}``, and prints ``name = value`` in the unit of its specification row. A deck also carries the tt models, 3.3 V, V_C = 1.8 V and the schematic's subcircuit, so it runs alone with ``cd build/benches && ngspice -b ac.sp``; the sign-off drops those and supplies its own corner, temperature, seed and netlist. ``signoff sim signoff/olive_ladder.toml BENCH --schematic`` prints every figure of a bench at every corner.

.. list-table::
   :header-rows: 1

   * - bench
     - testbench
     - analysis
     - figures
     - one run, one thread
   * - ac
     - ``xschem/tb_ac.sch``
     - AC from 1 Hz to 1 GHz with free outputs, inputs at 1.65 V, then the output admittance through a floating current source
     - dc_gain_db at 1 Hz, dc_phase_deg, ugf_hz, phase_deg at f_u, gm_us at 1 Hz, cnode_pf and cmim_pf at f_u
     - 0.2 s
   * - gout
     - ``xschem/tb_gout.sch``
     - AC at 1 Hz through a floating source between the outputs, outputs free at DC; a second instance with both inputs at the mean of its own outputs
     - gout_ns, gout_self_cm_ns
     - 0.2 s
   * - tune
     - ``xschem/tb_tune.sch``
     - DC sweep of 4 mV at V_C = 1.4, 1.8 and 2.2 V, outputs held at 1.65 V; a second instance with its outputs joined through a 0 V source and its inputs about its own output common mode
     - gm_us, tune_up_pct, tune_down_pct, gm_self_cm_us
     - 0.2 s
   * - thd
     - ``xschem/tb_thd.sch``
     - 0.8 Vpp differential at 100 kHz for 20 periods, the last 10 analysed to the tenth harmonic; the same two instances as tune
     - thd_pct, thd_self_cm_pct
     - 11.6 s
   * - supply
     - ``xschem/tb_supply.sch``
     - operating point, outputs free
     - idd_ua, vocm_v
     - 0.2 s
   * - offset
     - ``xschem/tb_offset.sch``
     - operating point with a DC servo (gain -1000) from the outputs to the differential input
     - vos_mv
     - 0.2 s
   * - ac_nulled
     - ``xschem/tb_ac_nulled.sch``
     - the offset bench's servo through an ideal RC of 1e9 s, so the outputs are equal at DC and the loop is open at 1 Hz; AC at 1 Hz. It has no row and runs only in ``make mc``.
     - dc_gain_db and dc_phase_deg of v_out over V_inp - V_inn, vos_mv, vout_dc_mv
     - 0.3 s, timed under load beside 0.4 s for ac
   * - noise
     - ``xschem/tb_noise.sch``
     - .noise at 100 kHz, outputs free, referred to the differential input; ``benches/noise_groups.py`` sums the device contributions by group
     - vn_nv, vn_GROUP_nv
     - 0.2 s
   * - startup
     - ``xschem/tb_startup.sch``
     - transient of 100 us, vdd ramped from 0 over 10 us, 1 mV input seeded
     - settle_us (from the start of the ramp until the output common mode stays within 50 mV of its final value; a final differential output above 1 V is a latch and prints 1000), vout_end_mv
     - 4.0 s

The times are single ngspice runs at tt on this machine (2026-12-24). One sign-off run makes about 150 bench runs on the schematic, most of them the 40 mismatch samples of gout and offset: about 220 s of CPU, of which the 15 thd runs take 175 s.

The thd and tune benches hold the outputs, because the open-loop integrator would clip a 0.8 Vpp input; their second instance leaves the common mode free (design review case S3). The ac and gout benches run with free outputs, also at V_C = 2.2 V, where M3 is nearest triode (case C2).

Own checks
----------

- **Sign and scale** (``tests/python/test_benches.py``, cases R1, S1 and R12). Each deck is run in plain ngspice with stand-ins whose figures are worked out in their own comments (``tests/cases/benches``): a 10 MOhm resistor reads +100 nS on the gout bench and -10 MOhm reads -100 nS; ideal transconductors of either sign give g_m of +20 or -20 uS, a DC phase of 0 or 180 degrees and a v_out of +100 or -100 mV; a known offset, supply current, third harmonic and a latching stand-in read as worked out. The ac_nulled bench reads 40 dB from both transconductors and from the 2 mV offset stand-in, whose offset it nulls. With the block itself at tt, a positive input gives a positive v_out, g_m and DC gain, and the ac_nulled bench gives the gain of the ac bench within 0.01 dB.
- **ugf_vs_gm** (``benches/ugf_vs_gm.py``, ``make check-ugf``, case R5). It compares f_u from the ac bench with g_m / (2 pi C), where g_m and C come from the same run with the outputs free and C is the capacitance of one output at f_u: the MIM value plus the device capacitances at the operating point (and the wiring, once the layout is extracted). It passes within 10 %. On the schematic the ratio lies between 0.965 and 1.038 over the five corners and three V_C; with the MIM alone as C it would be 0.50 to 0.60.
- **Noise groups** (``benches/noise_groups.py``, cases R7 and C4), run by the sign-off after every noise run. It fails when the device contributions do not add up to the output noise within 1 %.
- **Own layout rules** (``rules/``, ``make rules``, described in doc/rules.rst). The guard-ring rule finds every NMOS of the block inside the ptap ring and every PMOS inside an ntap ring of its own NWell, the M5 pair inside the rings of their own wells. The largest distance from N+ Activ to a substrate tie (LU.b) and the smallest space beside a wide line on each metal layer are given in that guide's table.
- **Sizing against the ac bench.** ``tests/python/test_gain_vs_sizing.py`` holds the sizing report's DC gain at tt within 1 dB of the ac bench. It fails: the model gives 48.5 dB and the bench 47.24 dB, 1.26 dB apart, because the model's g_out at V_C = 1.8 V is about 12 % low. It is a listed miss.

Faults
------

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - result
   * - nrl_removed
     - ``tests/faults/nrl_removed.patch``: MP2 drawn as wide as MP1 (Kp2 = Kp1) in the schematic and the size table
     - spec:dc_gain
     - missed: the block keeps 51.2 dB to 51.6 dB after extraction at the CI corners (the fault's run in ``signoff run``), above 30 dB. The NRL study (doc/nrl_study.rst) found no size in which the NRL carries the gain while every row holds, so the fault stays in ``signoff/pending`` as out of reach.
   * - kp2_doubled
     - ``tests/faults/kp2_doubled.patch``: MP2 twice as wide
     - spec:gout_positive
     - caught: g_out of -3772 nS to -2021 nS at every corner and V_C
   * - cmfb_short
     - ``tests/faults/cmfb_short.patch``: a Metal1 strap across the drain and source stripes of MC1A's first finger, in the generator only
     - lvs
     - caught: node S joins vdd, so the layout has one net fewer than the schematic
   * - guard_ring_deleted
     - ``tests/faults/guard_ring_deleted.patch``: neither guard ring drawn, in the generator only
     - the own guard-ring rule, ``make rules``
     - caught: 143 of the 163 devices lie outside a closed ring of their type; the M5 pair stays inside the rings of its own wells (``make rules`` on the patched copy)

Figures
-------

The tables below are written by ``doc/integrator_figures.py`` from one ``make test`` run. A test holds this file equal to the one the run writes, so a figure here is the figure of the last run that passed, and ``make doc-figures`` writes it again after a design change.

.. include:: gmc_integrator_figures.rst

Behavioural model
-----------------

``models/gmc_integrator.va`` is a Verilog-A model of the block with the same ports, for fast runs of the filter and the VGA. ``make`` compiles it with OpenVAF into ``build/osdi/gmc_integrator.osdi``. You load it with ``pre_osdi build/osdi/gmc_integrator.osdi`` in a ``.control`` section ahead of the netlist, include ``models/gmc_integrator.lib`` and place ``N1 inp inn outp outn vc vdd vss gmc_integrator_tt`` (or ``_ss_hot``, ``_ff_cold``, ``_sf``, ``_fs``).

The model draws the signal current I = g1 v + g3 v^3 + g5 v^5 of the differential input v as Ia from outn and Ib from outp, half each way, with the sign convention of the block. Each coefficient and the differential output conductance are given at V_C = 1.4 V, 1.8 V and 2.2 V and interpolated by a parabola through the three. Outside that range V_C is held at its nearer end, where the block does not hold still. In the signoff sim run of the ac, thd and supply benches at tt and V_C = 1.2 V and 2.6 V of 2026-12-24, the block's g_m at 1.2 V is 8.89 uS against the model's 10.76 uS (f_u 24 % high in the model). At 2.6 V its g_m of 28.28 uS is within 1.4 % of the model's, but its DC gain falls to 32.6 dB (model 44.9 dB), its output common mode to 1.68 V (model 1.86 V) and its THD rises to 0.36 % (model 0.095 %). You should use the model only from 1.4 V to 2.2 V. Each output has a capacitance to vss (MIM, devices and wiring) and a common-mode conductance that pulls the mean of the two outputs to the block's output common mode. Each input has a capacitance to vss, and the supply draws a constant current. The model has none of the block's excess phase (the ac bench puts the phase at f_u 12 to 18 degrees beyond -90 degrees at these corners), no noise, no offset and no dependence on the supply voltage or the input common mode.

``make model-fit`` fits the parameters to the extracted block at every CI corner and writes ``models/gmc_integrator.lib``. g1 is the slope at zero input and g3 and g5 fit the output current at 0.1 V to 0.4 V, both from the ports bench (``benches/ports.sp`` in ``signoff/model.toml``, outputs held at 1.65 V), which also gives the input capacitance at 100 kHz and the common-mode conductance. The output capacitance is C per output from the ac bench at f_u, and the output conductance, output common mode and supply current are the sign-off's row figures.

``make check-model``, part of ``make test``, runs the ac, tune, thd and supply decks with the model in place of the block and holds every figure against the same bench on the extracted block. It compares them at V_C = 1.4 V, 1.8 V and 2.2 V at tt, ss_hot and ff_cold, at 1.6 V and 2.0 V at tt, between the fitted points, and at 1.8 V at sf and fs. The tolerances are g_m within 3 %, the DC gain within 1 dB, f_u within 5 %, the output common mode within 30 mV, the supply current within 5 %, THD within a factor of 1.5, the tuning span as g_m at 1.4 V and 2.2 V over g_m at 1.8 V within 3 %, and the sign of g_m equal (design review case S1). The tuning span, supply current and sign are compared at each corner's 1.8 V point.

The block's figures come from the sign-off run and the ac runs of ``make check-ugf``, except at 1.6 V and 2.0 V, where the sign-off runs no bench. There ``make model-points`` runs the ac, thd and supply benches once more through ``signoff sim`` on the extracted layout. A point whose figures are missing stops the check. A figure past its tolerance passes only where ``signoff/pending`` lists it as ``olive:model:FIGURE:CORNER:VC`` with its reason, and a listed figure that no longer misses fails the check.

``tests/python/test_model.py`` applies ``tests/faults/model_sign.patch`` to a copy of the model, which swaps the outputs that the signal current is drawn from, and holds that this copy fails on the sign of g_m. The tables below come from the last ``make test`` run. The output conductance, output common mode and supply current are fitted to the same sign-off figures that they are compared with, and g_m to the ports bench, so those rows agree by construction at the fitted points and check the model's equations and sign. THD is a prediction of the fitted curve, not a fitted figure. Between the fitted points every coefficient is interpolated. At tt, g_m is 2.6 % high at 1.6 V and 1.4 % low at 2.0 V, and f_u follows it (4.6 % high at 1.6 V, the largest f_u difference). THD at tt and 1.6 V is a listed miss, 0.028 % in the model against 0.052 % in the block. g3 changes sign between 1.4 V and 1.8 V, and the parabola through the three fitted values gives -0.11 uS/V^2 at 1.6 V where the ports bench measures -0.19 uS/V^2.

.. include:: model_figures.rst

Datasheet
---------

``make datasheet`` runs CACE (``cace/gmc_integrator.yaml``, with testbench templates in ``cace/templates`` that ``cace/templates.py`` generates from the xschem testbenches) on the netlist that the sign-off extracts from the layout, at the five CI corners, and writes doc/gmc_integrator_datasheet.md with its plots. CACE's own extraction is not used, because it finds none of the rppd segments of the bias reference. ``tests/python/test_datasheet_compare.py`` holds every figure of the committed datasheet against the same row, corner and V_C of the sign-off run in ``make test``. In the run of 2026-12-24 all 162 figures agreed, the largest difference being 15.2 um2 of area (0.1 %). CACE runs outside CI, 510 s with two ngspice jobs. After you change a testbench, run ``make cace-templates-update`` and commit the templates with it, because a test holds them equal to a fresh run of the generator.

Crossings and Monte Carlo
-------------------------

Two runs outside CI look where the sign-off does not. ``make crossings`` runs the gout, ac, tune, thd, supply, noise, startup and device-voltage benches once at seven corner crossings of process, passives, supply (3.0 V to 3.6 V) and temperature, and writes doc/crossings.rst with every figure beside the worst CI corner, together with two of the filter's benches (doc/elliptic_lpf.rst). Every row miss there must be listed in ``signoff/pending``, and a g_out that is not positive fails it. ``make mc`` runs 500 mismatch samples of the gout, offset, ac, ac_nulled and tune benches at tt and writes doc/monte_carlo.rst. Both run the integrator's benches on its extracted layout.

The gout, tune, thd, supply-current, DC-gain and startup rows hold at every crossing. The least g_out is 19.1 nS (ss_hot_3v0, V_C = 1.4 V), and the least DC gain is 40.2 dB (ff_hot_3v0, V_C = 2.2 V). Over the 500 samples the mean of g_out less 3 sigma is 7.05 nS at V_C = 1.4 V, and the offset sigma is 1.58 mV (1.49 mV to 1.68 mV at 95 %), against the 1.54 mV that the sizing code predicts. With the offset nulled, as in a filter, the least DC gain is 43.96 dB (sample 166), against 29.11 dB (sample 131) with free outputs. These figures come from the runs of 2026-12-24.

Wire resistance
---------------

The sign-off extracts the layout with capacitance alone. ``make rc-compare`` runs every row once more with wire resistance as well (``parasitics = "rc"`` on the integrator) and compares the figures. In the run of 2026-12-24 every row held, and only the THD figures moved by more than 1 %, by at most 3.5 % of figures below 0.21 %. DC gain, g_out, g_m, tuning, supply current, offset, noise and start-up moved by less than 1 %. That run took 4234 s on 2 cores, most of it in the thd and startup transients, against 546 s for the same rows with capacitance alone in a ``.ci/run`` on 2 cores of the same day, so CI keeps capacitance alone to stay inside its hour.

.. include:: rc_figures.rst

Known weaknesses
----------------

- The stretch row input_noise is missed at ss_hot: 101.2 nV/rtHz against 100, and at the crossing ss_hot_3v0 (101.6 nV/rtHz). The largest share is the injection mirror MI, which is already at the highest overdrive that keeps the replica saturated (doc/sizing.rst).
- The phase at f_u is -103 to -115 degrees, 13 to 25 degrees beyond an ideal integrator, from the poles of the composite and the followers. No row of the specification holds it, but the filter's Q will feel it.
- The output common mode reaches 1.92 V at sf, inside the 1.95 V of its stretch row with 30 mV to spare.
- The drawn NRL adds conductance rather than cancelling it (Kp2/Kp1 = 0.995), so the gain with the NRL is about 4 dB below the gain at Kp2 = Kp1.
- The start-up time is counted from the start of the supply ramp. The output common mode follows the ramp and is within 50 mV of its final value from 9.9 us, before the ramp ends, at every CI corner.
- The output common mode sits a fixed drop below vdd, so it follows the supply one to one: 1.59 V to 1.60 V at the 3.0 V crossings and 2.12 V to 2.16 V at the 3.6 V crossings (doc/crossings.rst). The stretch row's 1.35 V to 1.95 V is missed at both 3.6 V crossings.
- With an output pulled to vss, the whole supply lies across the injection source MI and the CMFB device MC1 of that side, 3.6 V at the high supply against the 3.3 V rating of the hv devices. In normal operation no device sees more than 3.09 V at any crossing.
- One of the 500 Monte Carlo samples at tt (sample 131) has a DC gain of 29.11 dB with free outputs, below the 30 dB of dc_gain. Its input offset of -5.32 mV, multiplied by the DC gain, sets the free outputs of the ac bench 1.02 V apart, where the gain falls. With its offset nulled, as the loops of a filter do, the same sample gives 50.14 dB, and the least of the 500 is 43.96 dB (sample 166, doc/monte_carlo.rst).
- The wiring adds about a quarter of a picofarad to each output (see Wiring on the outputs), most of it in the primitives' Metal2 buses and the Metal4 tracks under the Metal5 sheet, so f_u at tt falls by about a fifth from the schematic (2.72 MHz against 3.44 MHz at V_C = 1.8 V). The two outputs differ by a few percent.
- The paired output tracks and drops couple outp to outn by about 62 fF, which acts in the differential path as part of C per output. Other neighbouring tracks and buses couple bias nodes to signal nodes (pb to ya about 49 fF). No row is affected, but the extracted netlist carries them.
- The input tracks run side by side under the Metal5 sheet for about 47 um to the left edge, so the source that drives the inputs sees their wiring. In ``signoff extract`` of 2026-12-24 they add 8.6 fF between inp and inn and 3 fF to 4 fF from each to vss, for 43.3 fF between the two inputs and 53.3 fF (inp) and 60.4 fF (inn) to vss in all.
- The noise groups follow the schematic's instance names, so they are given on the schematic only.
- The capacitor array lies over active devices, which the kit allows but which puts the Metal5 sheet within the reach of substrate noise from the rows below.
