gm_vga
======

The VGA is two gmc_integrator instances on one pair of output nodes. The input instance xin drives the outputs with g_m1 v_in. The load instance xload reads the outputs crosswise (its inp from outn, its inn from outp), which makes it a differential conductance g_m2, so the gain at low frequency is g_m1 / g_m2. vc1 tunes the input instance and vc2 the load, and the gain follows the ratio of the two g_m values, not of the two voltages. Its schematic is ``xschem/gm_vga.sch`` and its symbol ``xschem/gm_vga.sym``. Its layout is a later release.

One instance of each is enough for the specification. At tt the integrator's g_m runs from 10.9 uS at V_C = 1.4 V to 28.3 uS at 2.2 V, a ratio of 2.6, so the gain spans about +8 dB to -8 dB, past the +6 dB and -6 dB of the rows at every CI corner. More range would need instances in parallel on one side, and it would cost supply current and bandwidth.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp, inn
     - in
     - differential input, at the output's common mode
   * - outp, outn
     - out
     - differential output
   * - vc1
     - in
     - V_C of the input instance, 1.4 V to 2.2 V
   * - vc2
     - in
     - V_C of the load instance, 1.4 V to 2.2 V
   * - vdd, vss
     - supply
     - 3.3 V and ground

Operation
---------

The output nodes carry the output and input capacitance of both instances, so the bandwidth is g_m2 / (2 pi C) with C the capacitance of one output node, and it is least where the load is slowest, at vc2 = 1.4 V. At tt the schematic gives 873 kHz there with g_m2 = 10.76 uS (the integrator's tune bench on its schematic), which puts C at 1.96 pF. The extracted block carries 1.15 pF on each output and 0.70 pF on each input (``sizing/filter_cell.toml``), which would make C about 3.0 pF and the bandwidth about 580 kHz after extraction. The output common mode is held by both instances' CMFB, and the input must sit at that common mode (1.73 V to 1.80 V over the CI corners), as it does when the VGA follows another block of this library. Each instance's output conductance loads the outputs too, which puts the gain about 0.15 dB below the g_m ratio at the highest gain.

At the highest gain a 0.8 Vpp differential output needs about 0.32 Vpp at the input. The load then sees the whole 0.8 Vpp across its own input, so its linearity sets the THD.

.. image:: pictures/gm_vga_gain.png

Benches
-------

Four xschem testbenches (``xschem/tb_vga_*.sch``) drive the VGA with its inputs at the output's common mode (ecm and ehalf feed it back at DC). The sign-off runs vga_gain, vga_thd and vga_decay on the VGA's schematic, with the integrator's schematic in both instances, because the VGA has no layout yet.

.. list-table::
   :header-rows: 1

   * - bench
     - what it does
     - figures
   * - vga_gain
     - AC from 10 kHz to 100 MHz, 50 points a decade, at every pair of vc1 and vc2 from 1.4 V to 2.2 V in steps of 0.2 V; ``benches/vga_figures.py`` reads the 25 responses
     - the gain at 10 kHz of every pair, gain_high_db (2.2 V, 1.4 V), gain_equal_db (1.8 V, 1.8 V), gain_low_db (1.4 V, 2.2 V), and bw_khz, the least -3 dB bandwidth of those three pairs
   * - vga_thd
     - transient at 100 kHz at the highest gain, with the input set from the AC gain and corrected once from the first transient's fundamental; harmonics 2 to 10 over the last 10 of 20 periods
     - thd_pct, vin_pp_v, vout_pp_v
   * - vga_decay
     - 10 mV differential on the output from its operating point, input held, 20 us at the highest gain
     - decay_us, grows
   * - vga_supply
     - operating point at equal V_C, and .noise at 100 kHz at the three pairs
     - idd_ua, vocm_v, vn_high_nv, vn_equal_nv, vn_low_nv

The project adds the stretch row vga_seeded_decay on the grows figure, and ``make check-vga-decay`` fails when the output grows at tt. The fault vga_load_straight wires the load straight instead of crosswise, and the check must catch it. ``tests/python/test_vga.py`` holds gain_high_db at tt within 0.2 dB of the ratio of g_m at 2.2 V to g_m at 1.4 V from the integrator's tune bench on its schematic.

Figures
-------

``make vga-figures`` runs the four benches at the five CI corners on the VGA's schematic. The tables below come from its run in ``make test`` of 2026-12-24. The first is the gain in dB at 10 kHz at tt, with vc1 down the side and vc2 across.

.. include:: gm_vga_figures.rst

Every row is met at every CI corner: the gain is +7.61 dB (ff_cold) to +8.29 dB (fs) at the highest pair and -7.83 dB to -8.53 dB at the lowest, -0.08 dB at equal V_C, the least bandwidth 618 kHz (ss_hot), and the THD at most 0.284 % (fs).

Known weaknesses
----------------

- Every figure here is on the integrator's schematic. The sign-off cannot put the extracted integrator into a cell without a layout, and the VGA's benches are not run with it yet. The bandwidth will fall by about a third after extraction (see Operation), still above the 300 kHz of vga_bandwidth at every CI corner by this estimate (about 400 kHz at ss_hot).
- The input-referred noise at the lowest gain is 151 nV/rtHz to 274 nV/rtHz, because the load's noise is referred through a gain below one.
- The gain grid has steps of 0.2 V, and the bandwidth is interpolated between points 4.7 % apart, which puts it up to 0.3 % low.
