elliptic_lpf
============

The filter is a third-order elliptic lowpass with 1 dB of passband ripple, 40 dB of stopband attenuation and its passband edge at 138 kHz. It is a doubly terminated ladder (source and load of 1, shunt C1, series L2 bridged by C2, shunt C3) mapped through a leapfrog signal-flow graph onto eight gmc_integrator instances that share one V_C. You find its schematic in ``xschem/elliptic_lpf.sch`` and its symbol in ``xschem/elliptic_lpf.sym``. Its layout is a later release.

Prototype
---------

``sizing/ladder.py`` synthesises the normalised ladder from the characteristic function of the elliptic response, F(w) = k w (w^2 - a^2) / (w^2 - b^2), fixed by its equal-ripple conditions, and extracts the element values from the input impedance with zero shifting. ``tests/python/test_ladder.py`` derives the same values independently from ``scipy.signal.ellip(3, 1, 40, 1, analog=True)`` and holds every element within 1 %, and holds the ladder's transfer function to scipy's at 200 frequencies. You print the values with ``build/venv/bin/python -m sizing.ladder``.

Signal-flow graph
-----------------

Each node of the ladder is a node of the filter, as a differential pair of wires with a MIM capacitor from each wire to vss. Node n1 carries V1, node nl the inductor current as a voltage (I_L / g_m) and node n3 the output V3. Every transconductor of the graph is one instance. The input is two instances in parallel, which makes up the 6 dB that the terminations lose, so the DC gain is 0 dB. Each termination is an instance whose inputs read its own node crosswise (inp to outn, inn to outp), which makes it a conductance g_m. The other four instances close the two loops, wired straight or crosswise as the leapfrog signs need. C2 is a pair of floating capacitors between n1 and n3.

The added MIM at a node is the prototype's capacitance there, scaled by g_m / (2 pi 138 kHz), less the output capacitance of every instance joined at the node and the input capacitance of every instance that reads it (design review case F3). Both are measured on the extracted block at its own output common mode, 1.73 V to 1.80 V over the corners, by the filter_cell bench (``make filter-cell``, ``sizing/filter_cell.toml``). At tt the block's output carries 1.147 pF and its input 0.720 pF at V_C = 1.8 V.

The integrator's transconductance lags by 16.3 ns at 138 kHz at tt and V_C = 1.8 V (10 ns to 28 ns over V_C). Each node's MIM has an rppd resistor in series with R C equal to that delay, which gives phase lead (case F1). ``sizing/sfg.py`` then predistorts the four capacitances, one factor each, fitting the response built from the measured figures at every CI corner to at most 0.9 dB of ripple at V_C = 1.8 V and a passband edge within 1 % of 138 kHz at tt. With ``--nodes gate`` it draws the grounded nodes as sg13_hv_nmos units in inversion instead, for the study of doc/filter_tuning.rst (attempt 5), and places the edge where the two cutoff rows have equal margins.

The response of the graph is solved node by node as a half circuit, with each instance's transconductance, delay, output conductance and both capacitances, and with each MIM array's capacitance taken from the kit's model at the corner's cap library and temperature, and the rppd scaled to the corner. The passband edge is the highest frequency below the transmission zero where the gain is 1 dB under the passband peak. The ripple is the peak less the lowest gain up to the last local maximum below the edge. ``sizing/passband.py`` holds these definitions, and the filter's benches take them from there. ``tests/python/test_sfg.py`` holds that the graph with ideal integrators is the ladder to 1e-6 at 200 frequencies, and that the graph agrees with an ngspice run of the same graph built from the integrator's Verilog-A model at tt and V_C = 1.8 V (edge within 1 %, ripple within 0.05 dB). That model has no excess delay, so that comparison checks the graph's equations, not the delay.

Tables
------

``make sfg`` writes the tables below and ``sizing/elliptic_lpf.tables``, which the schematic will follow. The tables give the prototype's element values, the instances with their nodes, the capacitors as cap_cmim arrays of square units per side (their drawn capacitance from the kit's model, area and perimeter, so an array of 29.6 um units holds 0.8 % less than the 9.08 um units of the integrator would give for the same area), the resistors as rppd strings per side, and the predicted figures at every CI corner. A test holds both files equal to a fresh run of ``make sfg``.

.. include:: elliptic_lpf_figures.rst

Schematic
---------

``xschem/elliptic_lpf.py`` types the schematic out from ``sizing/elliptic_lpf.tables``, and a test holds the committed schematic equal to a fresh run, so you change the tables (``make sfg``) and run the script again rather than edit the schematic. Every cap_cmim unit and rppd segment is its own instance with m=1, as the layout will draw them. ``make`` netlists the schematic into ``build/schematic/elliptic_lpf.spice``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp, inn
     - in
     - differential input, read by xin1 and xin2
   * - outp, outn
     - out
     - differential output, node n3
   * - vc
     - in
     - tuning voltage of every instance, 1.4 V to 2.2 V
   * - vdd, vss
     - supply
     - 3.3 V and ground

The node wires are n1p/n1n, nlp/nln and outp/outn. The MIM of node X hangs from mXp and mXn, the far ends of its rppd, and C2 runs from n1 to the output, top plate on n1. A straight instance reads the source node's p wire on inp. A crosswise one reads its n wire there.

Benches
-------

Six xschem testbenches (``xschem/tb_lpf_*.sch``) drive the filter differentially. Their inputs sit at the common mode of the filter's own output, which the bench feeds back to them at DC (ecm and ehalf), as a second filter in cascade would see it. Each deck holds a nodeset at 1.75 V on the main nodes, without which the operating point at ff_cold needs gmin stepping and about 50 s with the extracted integrator.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - lpf_ac
     - AC at V_C = 1.8 V, 200 points a decade from 1 kHz to 2 MHz, and a linear grid of 201 points from 34.5 kHz to 138 kHz for the group delay
     - dc_gain_db, peak_db, ripple_db, fc_khz, stopband_db, gdd_us
   * - lpf_tune
     - AC at V_C = 1.2 V to 2.6 V in steps of 0.1 V, 100 points a decade from 10 kHz to 3 MHz
     - the edge at each V_C, fc_low_khz (1.4 V), fc_high_khz (2.2 V), vc_138_v
   * - lpf_decay
     - 10 mV differential on n1, nl and the output from the operating point (.ic set by alterparam and reset), input held, 60 us of transient
     - decay_us to 1 % of the seed, grows
   * - lpf_supply
     - operating point at V_C = 1.8 V
     - idd_ua and the common mode and differential voltage of the input, n1, nl and the output
   * - lpf_noise
     - noise at V_C = 1.8 V, 20 points a decade from 1 kHz to 1 MHz, and once more at 100 kHz alone with every device's share; ``benches/noise_groups.py --instances`` sums the shares by instance
     - vn_10k_nv, vn_nv (100 kHz), vout_uv (output noise from 1 kHz to 1 MHz), the input-referred share of each instance
   * - lpf_thd
     - transient at 100 kHz, 0.4 Vpp and then 0.8 Vpp differential at the input, 20 periods each, harmonics 2 to 10 over the last 10
     - thd_half_pct, thd_pct, out_pp_v, the lowest and highest voltage of each node, each node's floor and headroom_mv

``benches/lpf_figures.py`` computes the figures of lpf_ac, lpf_tune and lpf_decay from the files that the decks write, with the edge, ripple, stopband and group delay of ``sizing/passband.py``, which the prediction takes too. The V_C for 138 kHz is interpolated between the two grid points around it. Where the edge never reaches 138 kHz on the grid, the bench prints vc_138_found = 0 instead.

The sign-off judges the filter's rows on its schematic, with the integrator's schematic in every instance, because the filter has no layout. ``make lpf-extracted`` runs the same four decks with the integrator as Magic extracted it in every instance (``signoff/lpf.toml``, ``benches/lpf_extracted.py``) at the five CI corners, and ``benches/lpf_report.py`` judges the rows there and fails on a miss that ``signoff/pending`` does not list. The schematic runs give an edge about 3 % higher than the extracted ones, because the integrator's schematic lacks the wiring capacitance.

lpf_noise runs in the sign-off (row filter_input_noise) and in ``make lpf-extracted``. A transient of lpf_thd with the extracted integrator takes too long for CI on 2 cores, so lpf_thd runs on the filter's schematic: at tt in ``make test`` (``make lpf-thd-tt``), and at every CI corner and V_C = 1.4 V, 1.8 V and 2.2 V in ``make lpf-thd`` outside CI. A node's floor is the lowest voltage at which the M3 and M1 devices whose drains it carries stay saturated, their source voltage plus V_DSsat at the operating point, taken in one instance per node. The headroom is the node's lowest voltage at 0.8 Vpp less its floor. ``make lpf-mc`` runs lpf_ac with the extracted integrator over 40 fixed-seed mismatch samples at tt, outside CI.

``make crossings`` runs lpf_ac and lpf_supply once more at the seven corner crossings of process, passives, supply (3.0 V to 3.6 V) and temperature in ``signoff/crossings.toml``, with ``signoff sim signoff/crossings.toml lpf_ac --samples 0``. Like the sign-off, it runs them on the filter's schematic with the integrator's schematic in every instance. lpf_ac stays at V_C = 1.8 V, and lpf_supply runs at V_C = 1.4 V, 1.8 V and 2.2 V. ``benches/crossings_report.py`` judges inband_ripple and group_delay_distortion there, fails on a miss that ``signoff/pending`` does not list as ``olive:crossings:ROW:CORNER``, and writes the figures into doc/crossings.rst.

The project adds one row of its own, filter_seeded_decay, which must read 0 at every corner: a seeded offset must decay (review cases S1 and F5). The fault lpf_termination_straight wires the output termination xt3 straight instead of crosswise, and that row must catch it.

Figures
-------

The table below comes from ``make lpf-extracted`` in the ``make test`` run of 2026-12-24, with the extracted integrator in every instance. The predicted figure of ``make sfg`` is in brackets, and the last column is the ripple of the sign-off's schematic run.

.. include:: elliptic_lpf_bench_figures.rst

At tt and V_C = 1.8 V the edge is 137.83 kHz, 0.13 % below the prediction, and the ripple is 0.863 dB against 0.861 dB. ``tests/python/test_lpf.py`` holds the two within 1 % and 0.05 dB. Over the CI corners the ripple stays between 0.852 dB and 0.871 dB, and the group-delay spread is at most 6.02 us (ss_hot), so inband_ripple and group_delay_distortion are met. The V_C that puts the edge at 138 kHz is 1.799 V at tt, 2.253 V at ss_hot and 1.462 V at ff_cold.

At the seven corner crossings (doc/crossings.rst, the make crossings run of 2026-12-24, on the schematic) the ripple is at most 0.909 dB (ss_cold) and the group-delay spread at most 5.29 us (ss_hot_3v0), so both rows hold there too. The nodes sit at 1.611 V (ss_hot_3v0, V_C = 2.2 V) to 1.933 V (tt_3v6), and at 1.617 V to 1.623 V at ff_hot_3v0, the crossing of case F8. The filter draws 1178 uA (ss_hot_3v0) to 1963 uA (ff_cold_3v6), within 3.3 % of eight times the integrator's supply bench (extracted) at every crossing.

A 10 mV seed on every node decays to 1 % in 12.6 us (ff_cold) to 29.1 us (ss_hot). The filter draws 1348 uA to 1730 uA, and its nodes sit at 1.727 V (fs) to 1.803 V (sf), each node at the common mode of a lone instance, because without mismatch the eight instances are equal.

The last table gives the edge in kHz at each V_C of the lpf_tune grid.

Noise
~~~~~

In the ``make test`` run of 2026-12-24 before the pin change, with the extracted integrator, the input-referred noise at 100 kHz was 127.9 nV/rtHz at tt; after it, the first table above gives 130.1 nV/rtHz, and the rest of this paragraph gives the earlier run. It was 132.9 nV/rtHz at 10 kHz, and the output carried 55.0 uVrms from 1 kHz to 1 MHz. The row filter_input_noise (at most 100 nV/rtHz) is met only at ff_cold (82.8 nV/rtHz after the pin change) and missed at the other four corners, worst at ss_hot (240.2 nV/rtHz), where the edge lies at 93.6 kHz and 100 kHz is already past it. Each instance puts its noise current into its output node. At 100 kHz the four instances at n1 give 37.9 nV/rtHz each, x1l and x3l at node nl give 67.1 nV/rtHz each and the two at the output 28.3 nV/rtHz each, so the two instances that drive nl dominate. A hand calculation from one integrator's input noise at tt (78.8 nV/rtHz, sign-off run) and the node transfer functions of ``sizing/sfg.py`` gives 133.0 nV/rtHz, which ``tests/python/test_lpf.py`` holds within 15 % of the bench. The filter's noise is the integrator's times about 1.6, as design review case F2 predicted, and no change inside the filter lowers it without more g_m and MIM.

Distortion and headroom
~~~~~~~~~~~~~~~~~~~~~~~

The table below comes from ``make lpf-thd`` of 2026-12-24 on the filter's schematic, run before the integrator's pins were brought to the block's edge and the node arrays were redrawn. Each node's range is given with its floor in brackets.

.. include:: elliptic_lpf_thd.rst

At tt and V_C = 1.8 V the THD is 0.169 % at 0.8 Vpp and 0.040 % at 0.4 Vpp, 4.2 times less, as third-order distortion should be (``tests/python/test_lpf.py`` holds the ratio between 3 and 5 from the run of ``make test``). The worst is 0.498 % at ff_cold and V_C = 1.4 V, where 100 kHz lies inside the passband and the output is 0.77 Vpp. Node nl swings most, 1.42 V to 2.26 V at ss_hot and 1.8 V, as case F4 predicted. The floors rise with V_C, because the source of M3 follows its gate, so the least headroom is 183 mV, on the output at fs and V_C = 2.2 V. No node comes within 180 mV of its floor at any CI corner. At V_C = 1.4 V at tt, ss_hot, sf and fs the output is small, because 100 kHz lies above the edge there.

Mismatch
~~~~~~~~

The table below comes from ``make lpf-mc`` of 2026-12-24, with the extracted integrator as it was before its pins were brought to the block's edge.

.. include:: elliptic_lpf_mc.rst

Over 40 samples the ripple spreads by 0.005 dB (sigma) and the edge by 0.18 kHz, far less than over the corners, because both follow ratios of matched instances and capacitors. The output offset has a sigma of 2.2 mV and reaches 5.6 mV. The sign-off's own summary of the same runs gives the same sigma for each figure.

Known weaknesses
----------------

- cutoff_low is missed at ff_cold (126.63 kHz at V_C = 1.4 V, limit 126 kHz) and cutoff_high at ss_hot (134.09 kHz at V_C = 2.2 V, limit 164 kHz), as predicted. The edge follows g_m and the MIM corner (case F7), and g_m spreads over the corners by more than V_C tunes it. Both are listed in ``signoff/pending``. ``doc/filter_tuning.rst`` studies what would close both. Its attempt 5, every grounded node on sg13_hv_nmos gate capacitance as ``sizing/sfg.py --nodes gate`` draws it, meets both rows with the extracted integrator (124.72 kHz and 166.34 kHz) and every other criterion but the THD, 0.524 % at ff_cold and V_C = 1.4 V against the 0.5 % that a replacement must keep, so it is not adopted. At the crossing ss_hot_3v0 no V_C puts the edge at 138 kHz, so at slow, hot and 3.0 V the filter can't be tuned to its edge, and cutoff_high is missed there. cutoff_low is missed at ff_cold_3v6.
- The edge follows V_C only from about 1.3 V to 2.4 V, and at ss_hot_3v0 it stops rising before it reaches 138 kHz. Below that range the integrator's g_m flattens, and above it g_m stops rising and the edge falls again (the lpf_tune grid in the last table).
- The sign-off judges the filter's rows on the schematic only, so its figures for the filter differ from the ones above (the schematic's edge is about 3 % higher). This is listed in ``signoff/pending`` as a limit of the sign-off command, and ``make lpf-extracted`` stands in.
- The resistors are set from the delay at tt and V_C = 1.8 V, and the delay runs from 10 ns to 28 ns over V_C, so the lead is short at V_C = 1.4 V and long at 2.2 V. The predicted ripple at V_C = 1.4 V reaches 0.932 dB at ff_cold, and the benches measure the ripple at V_C = 1.8 V only.
- The stopband attenuation is 38.8 dB to 39.0 dB, below the prototype's 40 dB, measured from the passband peak to the highest gain beyond the stopband edge scaled to the realised passband edge.
- At the corner crossings only lpf_ac and lpf_supply run, on the schematic and without mismatch, so every node sits at one instance's own common mode and the lower node common modes of case F8 do not show.
