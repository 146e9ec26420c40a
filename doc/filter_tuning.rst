Tuning range of elliptic_lpf
============================

The passband edge of elliptic_lpf is set by the ratio of the integrator's g_m to the capacitance of the filter's nodes. V_C tunes g_m, and the CI corners move both g_m and the capacitance. Two stretch rows bound the tuning range: cutoff_low asks for an edge of at most 126 kHz at V_C = 1.4 V and cutoff_high for at least 164 kHz at V_C = 2.2 V, at every CI corner. The committed filter misses cutoff_low at ff_cold (126.65 kHz) and cutoff_high at ss_hot (134.03 kHz), with the extracted integrator in the ``make lpf-extracted`` run of 2026-12-24 (doc/elliptic_lpf.rst). This page splits the requirement into the integrator's tuning ratio and its corner spread, predicts changes to the filter's node capacitance with the signal-flow graph of ``sizing/sfg.py``, and checks the most promising change at the transistor level. Changes to the integrator itself are not studied here.

Every predicted figure below comes from ``make tuning-study`` (``sizing/tuning_study.py``) on the committed ``sizing/filter_cell.toml``, ``sizing/elliptic_lpf.tables`` and ``sizing/moscap.toml``. Like ``make sfg``, it takes the integrator's figures measured on the extracted block, so its edges compare with ``make lpf-extracted``. Every transistor-level figure comes from the ``make tuning-check`` run of 2026-12-24, whose printed runs are kept in ``sizing/tuning_runs``, except the committed filter's edges with the extracted integrator, which are those of ``make lpf-extracted``. The figures quoted in the text and the printed check runs were made before the integrator's pins were brought to the block's edge, which raised its input capacitance by 3 % and redrew the node arrays. The generated table of predictions below is from the current tables, and no figure in it differs from the text by more than 0.1 %.

The requirement
---------------

Scaling the capacitance of every node by one factor moves every edge by the same factor, so the two rows can hold together only if

    edge(ss_hot, 2.2 V) / edge(ff_cold, 1.4 V) >= 164 / 126 = 1.3016.

The committed filter gives 133.88 kHz / 126.72 kHz = 1.0565 in the prediction (1.0583 with the extracted integrator). The ratio is the edge's tuning ratio at ss_hot from 1.4 V to 2.2 V (2.557) over the edge's spread between ff_cold and ss_hot at 1.4 V (2.420). That spread is in turn the g_m spread at 1.4 V (16.27 uS over 8.01 uS, 2.030) over a capacitance term of 0.839: the nodes hold effectively 16 % less capacitance at ff_cold than at ss_hot, because the MIM is 10 % low at ff_cold and 10 % high at ss_hot. Read the other way round from 1.8 V, the edge tunes up by 1.428 at ss_hot (133.88 kHz over 93.73 kHz) and down by 1.717 at ff_cold (217.61 kHz over 126.72 kHz) against a spread of 2.322 at 1.8 V, and 1.428 x 1.717 / 2.322 = 1.0565 again.

Each of the following would close both rows on its own:

- an edge tuning ratio of 3.150 at ss_hot with the committed spread, which needs a g_m ratio of about 3.23 from 1.4 V to 2.2 V there instead of 2.62
- an edge spread of at most 1.964 at 1.4 V with the committed tuning ratio, which with the committed MIM needs a g_m spread of at most 1.65 between ff_cold and ss_hot instead of 2.03
- a capacitance term of at least 1.033 with the committed g_m, which is node capacitance 3 % higher at ff_cold than at ss_hot instead of 16 % lower.

Note that capacitance which does not move over the corners (a term of 1) gives only 2.557 / 2.030 = 1.26, so the node capacitance must follow the g_m corner, or tune with V_C, for the filter alone to close the rows. The g_m ratio from 1.4 V to 2.2 V lies between 2.45 (ff_cold) and 2.65 (fs) over the corners, and a wider V_C range does not help, because g_m flattens below about 1.3 V and stops rising above about 2.4 V.

Gate capacitance
----------------

The node capacitance can follow the g_m corner because the kit's sg13_hv_nmos oxide is 4 % thicker at ss and 4 % thinner at ff (toxo in ``cornerMOShv.lib``), and g_m falls with the oxide too. ``make moscap`` (``sizing/moscap.py``) measures the gate capacitance of one sg13_hv_nmos unit of 10 um by 10 um at 138 kHz in plain ngspice, with its gate on a node at the integrator's own output common mode (1.727 V to 1.803 V over the corners) and its drain and source joined on a bias vb, bulk on vss, for vb from 0 V to 1.5 V. The table is ``sizing/moscap.toml``.

With vb on vss the channel is strongly inverted, and the unit holds 434.2 fF at tt, 415.9 fF at ss_hot and 454.6 fF at ff_cold, so ff_cold holds 1.093 times as much as ss_hot, where the MIM holds 0.818 times as much. That is 93.4 % of the oxide's own capacitance at tt, and a test holds every corner at 88 % to 98 % of it by hand. The capacitance changes by 0.35 % for 100 mV on the gate.

As vb rises, the gate leaves inversion and the unit falls to 92 fF above about 1.2 V, most of it between 0.85 V and 1.05 V. A channel biased at k times V_C, from an rppd divider between vc and vss, therefore gives capacitance that falls as V_C rises and widens the edge's tuning ratio. The p and n sides of a node can share the divider, because their signal currents cancel there.

Attempts
--------

Each attempt changes only the capacitance of the three grounded nodes (n1, nl and n3), which keep their committed ratios. Their capacitance at tt and V_C = 1.8 V is made of cap_cmim, of gate capacitance in inversion (channel on vss) and of tracking gate capacitance (channel on k V_C), in the parts the attempt names, and its total is a node scale times the committed MIM. Each rppd is the committed one over the node scale, which keeps its RC. C2 stays cap_cmim, scaled with the nodes, because it floats between n1 and n3. The study chooses the node scale that meets one row exactly, or the one that gives both rows the same margin. The margin is the limit over the edge for cutoff_low and the edge over the limit for cutoff_high, so it is 1 or more where the row is met.

- Attempts 1a to 1c re-centre the committed MIM. Meeting cutoff_low (scale 1.0067, 126.00 kHz) leaves cutoff_high at 133.10 kHz, and meeting cutoff_high (scale 0.7888, 164.00 kHz) moves cutoff_low to 154.58 kHz. With the rows balanced (scale 0.8909) both miss by 9.8 % (139.72 kHz and 147.90 kHz). Ripple, group delay and stopband at V_C = 1.8 V stay within 0.03 dB, 2.3 us and 0.2 dB of the committed filter.
- Attempt 2 makes all the grounded node capacitance gate capacitance in inversion. With the rows balanced (scale 0.8877) it gives 124.51 kHz and 165.96 kHz, both met by 1.2 %. At least 89.7 % of the node capacitance must be gate capacitance in inversion for both rows to close. The worst ripple at V_C = 1.8 V is 0.873 dB (ff_cold) and the largest group-delay spread 3.86 us (ss_hot). The stopband falls to 36.42 dB at ff_cold, against 38.85 dB, because C2 stays MIM. Against the node capacitance it is 14 % low at ff_cold and 15 % high at ss_hot, which moves the transmission zero against the edge. The tt edge at V_C = 1.8 V rises to 152.9 kHz.
- Attempt 2d is attempt 2 as drawn: 70, 35 and 79 units per side on n1, nl and n3 (368 units, 36800 um2 of gate), C2 as three 25.43 um cap_cmim units per side, and one rppd segment per node. It predicts 124.56 kHz and 166.03 kHz.
- Attempt 3 makes 20 % of the node capacitance at tt and 1.8 V tracking gate capacitance with k = 0.59 and keeps the rest MIM. It gives 112.16 kHz and 184.23 kHz, both rows met by 12.3 %, 0.832 dB of ripple, 3.46 us of group-delay spread and 38.42 dB of stopband. At 1.8 V the tracking part sits near the end of its transition (vb = 1.06 V), and at 1.4 V it holds 3.7 times as much. The node capacitance changes by up to 7.1 % for 100 mV on the node at tt.
- Attempt 4 is attempt 3 with the rest in inversion. It gives 103.80 kHz and 199.07 kHz, both met by 21.4 %, with the stopband at 36.34 dB and 7.4 % for 100 mV.

The divider k = 0.59 gives the largest margin for every share of tracking capacitance in the sweep of the next section. Tracking capacitance with MIM closes both rows from a 10 % share at k = 0.59, and with the rest in inversion from a 10 % share at any k of the sweep.

Predicted figures
-----------------

The tables below give the split of the requirement at every corner, every attempt at a glance with the worst ripple, group-delay spread and stopband over the corners at V_C = 1.8 V (the corner in brackets), the sweeps, and attempt 2d as drawn at every corner. The last column of the attempts gives the change of the node capacitance for 100 mV on the node at tt, the largest of V_C = 1.4 V, 1.8 V and 2.2 V.

.. include:: filter_tuning_figures.rst

Transistor-level check
----------------------

Attempt 2d was checked, because it closes both rows in the prediction without a bias network and with the least change of capacitance over the node's swing. ``sizing/tuning_study.py --variant`` types its schematic out with the functions of ``xschem/elliptic_lpf.py`` into ``build/tuning/inversion/elliptic_lpf.sch``, and ``make tuning-check`` netlists it with xschem. It then runs, through ``signoff sim``:

- lpf_tune and lpf_ac at every CI corner on the committed schematic (``signoff/olive_ladder.toml``)
- lpf_tune, lpf_ac and lpf_decay at every CI corner on the variant's schematic, through a copy of that configuration that names the variant's netlist
- lpf_tune at ss_hot and ff_cold on the variant with the extracted integrator in every instance, through ``sizing/tuning_extracted.py``, which runs ``benches/lpf_extracted.py`` on the variant's netlist.

The table takes the committed filter's edges with the extracted integrator from ``doc/elliptic_lpf_bench_figures.rst``. The run takes about 14 minutes on two cores, most of it in the two runs with the extracted integrator.

.. include:: filter_tuning_check.rst

With the extracted integrator, attempt 2d gives 124.47 kHz at ff_cold and V_C = 1.4 V and 165.95 kHz at ss_hot and V_C = 2.2 V, so both rows are met, within 0.1 % of the prediction. On the schematic, which the sign-off judges, it gives 128.56 kHz and 170.51 kHz, so cutoff_low is still missed there by 2.0 %. The schematic runs 2.2 % to 3.3 % above the extracted integrator for both designs, and the change from the committed filter agrees with the prediction within 0.4 % in both views. No single node scale of attempt 2d closes both rows in both views, because 165.95 kHz / 128.56 kHz = 1.291 is below 1.3016. On the schematic the ripple at V_C = 1.8 V stays at or below 0.903 dB, the group-delay spread at or below 3.77 us and the stopband between 37.08 dB and 39.00 dB, and a seeded offset decays at every corner (12.4 us to 26.0 us).

Attempt 5: gate nodes as the filter would be built
-------------------------------------------------

Attempt 5 builds attempt 2 as the filter's own design code would draw it, and measures it against every criterion that the committed filter meets. ``sizing/sfg.py --nodes gate`` fits the filter with each grounded node on whole sg13_hv_nmos units of 10 um by 10 um in inversion (channel, drain, source and bulk on vss, no unit biased from V_C, case N2 of the design review) and C2 on cap_cmim. Unlike attempt 2, which scaled the committed MIM design, it fits all four capacitors again:

- Each node's capacitance at a corner is its unit count times the unit's capacitance of ``sizing/moscap.toml`` there, plus 60 fF per side of estimated filter wiring (about 600 um of Metal3 or Metal4 track at 0.1 fF/um), which does not move over the corners.
- The node scale is placed where cutoff_low at ff_cold and cutoff_high at ss_hot have equal margins, and the four capacitors keep the prototype's shape up to the ripple predistortion of at most 0.9 dB at V_C = 1.8 V at every corner. The unit counts are rounded up or down, whichever leaves the larger least margin.
- Each lead resistor is the node's RC for the integrator's excess delay less the units' own series resistance: 37.0 ohm of gate resistance from the model and a twelfth of the channel's on-resistance by hand (9.68 kohm at tt from the fitted kp and vt0), 843.6 ohm per unit.

The design holds 68, 35 and 80 units per side on n1, nl and n3 (36,600 um2 of gate for both sides) and C2 as three 25.16 um cap_cmim units per side (3,798 um2 of MIM), against 123,706 um2 of MIM for the committed filter. Drawn as moscap_array rows of three units in a ptap ring, the gate takes about 1.40 times its area (the moscap_rows sample's bounding box, 1,678 um2 for 1,200 um2 of gate), about 51,000 um2, so with the eight instances of 14,516 um2 the filter would take about 171,000 um2 against about 240,000 um2 with the committed MIM, before its routing channel, which neither figure counts. ``make gate-check`` types its schematic out with ``xschem/elliptic_lpf.py`` and runs, through ``signoff sim``, lpf_ac at V_C = 1.4 V, 1.8 V and 2.2 V and lpf_tune, lpf_decay, lpf_supply and lpf_noise with the extracted integrator in every instance, and lpf_thd at every CI corner and V_C on the schematic, as ``make lpf-thd`` runs the committed filter. ``sizing/gate_check.py`` judges the runs. The tables below are from the ``make gate-check`` run of 2026-12-25, whose printed runs and tables are kept in ``sizing/gate_runs``.

.. include:: filter_gate_figures.rst

.. include:: filter_gate_check.rst

With the extracted integrator, cutoff_low is 124.72 kHz at ff_cold and cutoff_high 166.34 kHz at ss_hot, so both rows are met, by 1.0 % and 1.4 %, within 0.2 % and 0.3 % of the prediction. The V_C that puts the edge at 138 kHz lies between 1.473 V (ff_cold) and 1.958 V (ss_hot), inside 1.4 V to 2.2 V at every corner. The ripple stays between 0.823 dB and 0.906 dB and the group-delay spread at most 10.31 us (ss_hot, V_C = 1.4 V) at every corner and V_C, every node decays from its seed (12.7 us to 26.7 us), and the eight instances draw 1348 uA to 1730 uA, as in the committed filter. The input noise at 100 kHz and tt is 121.5 nV/rtHz, against 130.1 nV/rtHz for the committed filter, because the edge at V_C = 1.8 V lies at 153 kHz instead of 138 kHz.

The THD at 0.8 Vpp and 100 kHz reaches 0.524 % at ff_cold and V_C = 1.4 V. A design that replaces the committed filter must stay at or below 0.5 % at every corner and V_C, just above the committed filter's worst, 0.498 % at the same point. The edge at ff_cold and V_C = 1.4 V lies at 124.7 kHz instead of the committed filter's 126.6 kHz, so the tone at 100 kHz sits closer to the peaking of node nl below the edge. The gate capacitance's own share of the distortion was not separated from that. Moving the edge up towards the committed filter's would give up cutoff_low, whose margin is 1.0 %. Attempt 5 is therefore not adopted, and the committed filter stays on cap_cmim.

The gate units stay in strong inversion over the signal. The lowest voltage of any node in lpf_thd is 1.411 V (fs, V_C = 1.4 V), and the least margin over the units' threshold is 872 mV (ff_cold, V_C = 1.4 V), against the 0.5 V that design review case N2 asks for. The threshold is the fitted vt0 of a 10 um sg13_hv_nmos channel at each corner in ``sizing/device_params.txt``, since a unit's source and bulk sit on vss, and not a figure that the THD run prints for each unit. Mismatch (``make lpf-mc``) and the corner crossings were not run on attempt 5.

Note that a unit of moscap_array extracted by Magic holds about 2.2 % more than ``sizing/moscap.toml`` (the make check-moscap run of 2026-12-25, doc/primitives.rst), because the kit's extraction rules count the gate poly's capacitance to the substrate over the channel as wiring. A laid-out gate design would lose about that much of its edge margin, which is about the whole of cutoff_low's 1.0 %.

Conclusion
----------

The best figure of cutoff_low at ff_cold is 124.47 kHz and of cutoff_high at ss_hot 165.95 kHz, both from attempt 2d with the extracted integrator in the ``make tuning-check`` run of 2026-12-24, against 126.65 kHz and 134.03 kHz for the committed filter. On the schematic attempt 2d gives 128.56 kHz and 170.51 kHz. Attempt 5, the gate design as the filter's design code draws it, gives 124.72 kHz and 166.34 kHz with the extracted integrator (``make gate-check`` of 2026-12-25) and meets every other criterion but the THD, 0.524 % at ff_cold and V_C = 1.4 V. Attempt 4 predicts 103.80 kHz and 199.07 kHz but was not simulated at the transistor level.

With cap_cmim node capacitance the rows are out of reach for the filter alone: re-centring only trades one row against the other, and the best balance leaves both 9.8 % short. They are within reach for the filter alone with sg13_hv_nmos gate capacitance on its nodes. Gate capacitance in inversion closes both with the extracted integrator but has a margin of only 1.2 %, which does not cover the 3 % by which the schematic runs high at ff_cold. Tracking gate capacitance gives 12 % to 21 % of margin in the prediction, at the cost of an rppd divider that draws current from V_C, whose input draws none today, and of a capacitance that changes by about 7 % for 100 mV on the node.

The committed design (``sizing/elliptic_lpf.tables``, ``xschem/elliptic_lpf.sch``) is not changed. Attempt 2d closes both rows with the extracted integrator, but on the schematic that the sign-off judges cutoff_low is still missed, so the change would not clear the sign-off's rows. Attempt 5 closes both rows with the extracted integrator as well, but its THD passes 0.5 % at ff_cold and V_C = 1.4 V, and the edge that would bring it back is the one that cutoff_low needs.

Known weaknesses
----------------

- Attempts 3 and 4 are predicted only. Their divider is not drawn, and its current and the load that it puts on V_C are not known.
- The distortion of the gate capacitance is measured on attempt 5 only, and on the filter's schematic, as ``make lpf-thd`` measures the committed filter. Mismatch and the corner crossings of the variants are not run, and noise only on attempt 5.
- The kit's hv MOS model runs quasi-static without rfmode (swnqs = 0), so the gate admittance holds the gate resistance (37 ohm per unit in inversion) but no channel resistance. The capacitance's voltage coefficient is taken from its slope against vb, not against the gate.
- The gate table is taken at each corner's node common mode at V_C = 1.8 V. The node common mode moves by less than 1 mV over V_C.
- At sf and fs the sg13_hv_nmos oxide is 2 % thicker or thinner, so the edge of attempt 2d at V_C = 1.8 V sits 2.0 % above and 2.0 % below tt there, where the committed filter's sits within 0.5 %.
- Gate capacitance takes silicon area under the nodes, where the MIM can lie over the instances. The layout's area is settled with the filter's layout (design review case R14).
