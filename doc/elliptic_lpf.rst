elliptic_lpf
============

The filter is a third-order elliptic lowpass with 1 dB of passband ripple, 40 dB of stopband attenuation and its passband edge at 138 kHz. It is a doubly terminated ladder (source and load of 1, shunt C1, series L2 bridged by C2, shunt C3) mapped through a leapfrog signal-flow graph onto eight gmc_integrator instances that share one V_C. The schematic and its benches are not drawn yet; this page gives the design that they will follow.

Prototype
---------

``sizing/ladder.py`` synthesises the normalised ladder from the characteristic function of the elliptic response, F(w) = k w (w^2 - a^2) / (w^2 - b^2), fixed by its equal-ripple conditions, and extracts the element values from the input impedance with zero shifting. ``tests/python/test_ladder.py`` derives the same values independently from ``scipy.signal.ellip(3, 1, 40, 1, analog=True)`` and holds every element within 1 %, and holds the ladder's transfer function to scipy's at 200 frequencies. You print the values with ``build/venv/bin/python -m sizing.ladder``.

Signal-flow graph
-----------------

Each node of the ladder is a node of the filter, as a differential pair of wires with a MIM capacitor from each wire to vss. Node n1 carries V1, node nl the inductor current as a voltage (I_L / g_m) and node n3 the output V3. Every transconductor of the graph is one instance. The input is two instances in parallel, which makes up the 6 dB that the terminations lose, so the DC gain is 0 dB. Each termination is an instance whose inputs read its own node crosswise (inp to outn, inn to outp), which makes it a conductance g_m. The other four instances close the two loops, wired straight or crosswise as the leapfrog signs need. C2 is a pair of floating capacitors between n1 and n3.

The added MIM at a node is the prototype's capacitance there, scaled by g_m / (2 pi 138 kHz), less the output capacitance of every instance joined at the node and the input capacitance of every instance that reads it (design review case F3). Both are measured on the extracted block at its own output common mode, 1.73 V to 1.80 V over the corners, by the filter_cell bench (``make filter-cell``, ``sizing/filter_cell.toml``). At tt the block's output carries 1.146 pF and its input 0.698 pF at V_C = 1.8 V.

The integrator's transconductance lags by 16.3 ns at 138 kHz at tt and V_C = 1.8 V (10 ns to 28 ns over V_C). Each node's MIM has an rppd resistor in series with R C equal to that delay, which gives phase lead (case F1). ``sizing/sfg.py`` then predistorts the four capacitances, one factor each, fitting the response built from the measured figures at every CI corner to at most 0.9 dB of ripple at V_C = 1.8 V and a passband edge within 1 % of 138 kHz at tt.

The response of the graph is solved node by node as a half circuit, with each instance's transconductance, delay, output conductance and both capacitances, and with the MIM and rppd scaled to each corner's passives. The passband edge is the highest frequency below the transmission zero where the gain is 1 dB under the passband peak. The ripple is the peak less the lowest gain up to the last local maximum below the edge. These definitions are the ones the filter's ac bench must use. ``tests/python/test_sfg.py`` holds that the graph with ideal integrators is the ladder to 1e-6 at 200 frequencies, and that the graph agrees with an ngspice run of the same graph built from the integrator's Verilog-A model at tt and V_C = 1.8 V (edge within 1 %, ripple within 0.05 dB). That model has no excess delay, so that comparison checks the graph's equations, not the delay.

Tables
------

``make sfg`` writes the tables below and ``sizing/elliptic_lpf.tables``, which the schematic will follow. The tables give the prototype's element values, the instances with their nodes, the capacitors as cap_cmim arrays of square units per side, the resistors as rppd strings per side, and the predicted figures at every CI corner. A test holds both files equal to a fresh run of ``make sfg``.

.. include:: elliptic_lpf_figures.rst

Known weaknesses
----------------

- The predicted cutoff at V_C = 1.4 V is 126.6 kHz at ff_cold, past the 126 kHz of cutoff_low, and at V_C = 2.2 V it is 134.0 kHz at ss_hot, short of the 164 kHz of cutoff_high. The edge follows g_m and the MIM corner (case F7). Both are listed in ``signoff/pending``.
- The resistors are set from the delay at tt and V_C = 1.8 V, and the delay runs from 10 ns to 28 ns over V_C, so the lead is short at V_C = 1.4 V and long at 2.2 V. The predicted ripple at V_C = 1.4 V reaches 0.932 dB at ff_cold.
- The predicted stopband attenuation is 37.7 dB to 39.1 dB, below the prototype's 40 dB, measured from the passband peak to the highest gain beyond the stopband edge scaled to the realised passband edge.
- The filter's noise is not predicted here (case F2); its bench comes with the schematic.
- The instance figures come from one instance with its inputs and outputs at its own common mode. The joined CMFB loops of the filter put the node common modes lower (case F8), which this page does not model.
