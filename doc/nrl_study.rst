NRL study of gmc_integrator
===========================

The integrator's load is the negative-resistance load (NRL) of figure 2 of "Design of a low-voltage CMOS Gm-C continuous-time filter": at each output a diode-connected PMOS (MP1) and a cross-coupled one (MP2) share a source node that the triode pair MC1 feeds. For a differential signal the pair adds g_m1 - g_m2 to each output node, so a ratio Kp2/Kp1 just above 1 cancels the conductance of the other devices on the node, and the DC gain A0 = g_m/(2 g_out) rises. The drawn ratio is 0.9951, below 1, so today's NRL adds conductance instead (``doc/sizing.rst``), and the block keeps about 51 dB with Kp2 = Kp1. The fault nrl_removed asks that Kp2 = Kp1 fail the 30 dB of dc_gain, which today's block cannot do.

This page answers whether a size exists in which the NRL carries the gain, so that the fault is caught, while every row of the specification still holds, g_out over mismatch included. The answer is no. Every figure below is on the integrator's schematic, from the ``make nrl-study`` run of 2026-12-25, whose printed runs are kept in ``sizing/nrl_runs``. No design of this page was laid out or extracted.

How the study runs
------------------

``sizing/nrl_study.py`` reads the designs of ``sizing/nrl_study.toml`` and types each one out as a variant of the integrator's netlist from xschem (``build/schematic/gmc_integrator.spice``). It then runs the integrator's own benches on the variant through ``signoff sim --schematic``, with a copy of ``signoff/olive_ladder.toml`` that names the variant's netlist:

- ac and gout at every CI corner with MP2 as wide as MP1 (Kp2 = Kp1, which is the fault), and gout with MP2 six finger grid steps wider (the slope run)
- ac, gout, tune, thd, supply, noise and startup at every CI corner at the design's own ratio, at the V_C values that the rows name (1.4 V, 1.8 V and 2.2 V for ac, gout, thd and supply)
- gout over 40 fixed-seed mismatch samples at tt and V_C = 1.4 V, and offset over 40 samples at tt
- nrl_parts (``benches/nrl_parts.sp``), which puts a 0 V probe into the output terminal of every device on outp and prints each group's share of g_out.

g_out falls on a straight line in Kp2/Kp1, so the run at Kp2 = Kp1 and the slope run give g_out at every corner and V_C for any ratio. The window is the range of Kp2/Kp1 in which g_out stays positive at every point and the gain g_m/(2 g_out) holds 30 dB. It is given twice, with the gain held at every V_C (as the stretch row dc_gain_vc_range asks) and at 1.8 V alone (as the binding row dc_gain asks). The study draws MP2 on the 0.005 um finger grid at the ratio that leaves the largest margin on both sides, measured as g_out over its gain limit, over the wider window where it is open and over the binding rows otherwise. The rows met and missed are the verdicts that ``signoff sim`` prints, so they hold the schematic to the same limits as the sign-off.

Four checks hold the study's figures against a second calculation, in ``tests/python/test_nrl_study.py``: the group shares add up to the gout bench's g_out within 1 %, g_m/(2 g_out) agrees with the ac bench's DC gain within 1 dB at tt, the straight lines predict the final g_out, and the mismatch sigma of the 40 samples lies between two hand figures from the kit's mismatch parameters. The straight lines meet 3 % of the change that the ratio makes, but not a fixed 2 nS for the bleed design at sf and 1.4 V (33.2 nS predicted, 35.98 nS simulated), whose ratio lies 4.5 times further from 1 than the slope run. That test is listed in ``tests/misses.txt``.

Where today's g_out comes from
------------------------------

At tt and V_C = 1.8 V the block's g_out with Kp2 = Kp1 is 26.6 nS. The stacks of M3 give 16.5 nS of it, the injection mirror MI 4.7 nS, the NRL's own g_ds 4.3 nS and the M1 stacks 1.1 nS. M3 and MI carry the V_C-tuned current, so their share rises from 2.2 nS at 1.4 V to 57.6 nS at 2.2 V. The NRL and M1 carry fixed currents, so theirs stays flat over V_C. Over the corners every share moves with the mobility, M3's from 12.0 nS (ss_hot) to 23.9 nS (ff_cold) at 1.8 V.

Against that, one percent of Kp2/Kp1 moves g_out by half the g_m of MP1 times 0.01, which is 33.4 nS at tt, 25.4 nS at ss_hot and 46.0 nS at ff_cold. The NRL therefore cancels the whole of today's g_out within a ratio change of less than one percent, and the window of today's design is 0.9532 to 1.0021 (0.9173 to 1.0021 with the gain at 1.8 V alone). Kp2 = Kp1 lies inside it, which is why the fault keeps 51.2 dB (sf) to 51.6 dB (fs).

For the fault to be caught, g_out with Kp2 = Kp1 must exceed g_m/63.2, the 30 dB limit, at a corner at least: 312 nS at tt, twelve times today's. The conductance to be cancelled must then come from somewhere, and the NRL must cancel most of it to within the same limit at every corner and V_C, with g_out still positive over mismatch.

What the NRL's own channel can give
-----------------------------------

The study's first two attempts take that conductance from the NRL devices' own g_ds, which the NRL current fixes and V_C does not move. A threshold difference between MP1 and MP2 of one output shifts current between them and changes their g_m difference by alpha g_m^2 dV_T / I, where alpha lies between 0.5 (strong inversion) and 1 (weak inversion). With the kit's avt of 4.5 mV um for sg13_hv_pmos and the gate area of one device, that gives the g_out sigma by hand. The 40-sample sigma of every design lies between its strong and weak inversion figures (table below), at alpha of about 0.57 to 0.73.

If the NRL's own g_ds, lambda I, is to bring g_out at Kp2 = Kp1 to the 312 nS limit, each device carries 312 nS / lambda. In strong inversion its width at a given overdrive then follows, and the sigma becomes sqrt(2) alpha avt sqrt(kp x 312 nS) / (V_ov L sqrt(lambda)). The product L sqrt(lambda) stays near 0.1 um/V^0.5 from L = 0.45 um to 1 um in the kit's model, so short channels do not help. The overdrive is bounded at about 0.7 V, because the NRL's source-gate voltage and MC1's drop must fit between vdd and an output common mode near 1.8 V. At that overdrive the sigma is 102 nS at L = 0.45 um and 128 nS at L = 1 um. A long channel gives 28 nS at L = 10 um, but each device then carries 161 uA and the supply reaches about 820 uA against the 400 uA of supply_current. The current also has to be fed by a sink at each output, whose own noise lands on the output.

The window needs the spread of g_out over the corners and V_C (about 55 nS from M3 and MI alone at tt) plus three sigma of mismatch to fit under the gain limit, which is 232 nS at ss_hot. That leaves a sigma of about 60 nS at most, which no NRL length within the supply reaches.

Attempts
--------

Three designs were run, each against today's, with the figures in the tables at the end of this page.

1. Short NRL channels at today's current. MP1 and MP2 are single 0.30 um fingers of 0.45 um length, close to the kit's least, and keep today's 2.2 uA each. Their g_ds brings g_out with Kp2 = Kp1 to only 185.6 nS at tt, so the gain at Kp2 = Kp1 stays at 34.3 dB to 34.7 dB and the fault is not caught. The window is open (1.0008 to 1.0354) and the design holds the gain at every point at Kp2/Kp1 = 1.0167, but over mismatch g_out spreads from -349.8 nS to 580.9 nS (sigma 211 nS) at 1.4 V. The tiny devices also raise the noise to 214.7 nV/rtHz at ss_hot and the offset sigma to 11.5 mV, and the smaller source-gate voltage lifts the output common mode to 2.13 V at sf, above the 1.95 V of output_common_mode.
2. Short NRL channels with a raised current. MP1 and MP2 are two 2 um fingers of 1 um length, MC1 four 5 um fingers of 1 um, and a sink of ten reference fingers (52.5 uA at tt) at each output lifts the NRL current to 28.5 uA per device. g_out with Kp2 = Kp1 is 356 nS to 497 nS, so the fault is caught (26.3 dB at ss_hot to 29.0 dB at ff_cold), and at Kp2/Kp1 = 1.0075 every gain and g_out row holds at nominal. The window is narrow (1.0067 to 1.0098), and over mismatch g_out spreads from -289.7 nS to 527.9 nS (sigma 175 nS). The sinks' noise raises the input noise to 460.5 nV/rtHz at ss_hot, the offset sigma is 20.8 mV, the supply 332.6 uA at ff_cold, and the sinks' gate area puts the estimated block at about 19,300 um2, past the 15,000 um2 of area.
3. Today's NRL cancelling a triode string across the outputs. Four sg13_hv_nmos devices of 0.30 um by 10 um in series from outp to outn, with their gates on vdd, add a conductance that the long NRL cancels, and the NRL's mismatch stays as small as today's. The fault is caught (26.1 dB at fs to 31.2 dB at sf), g_out stays positive over mismatch (117.6 nS to 138.1 nS, sigma 4.9 nS), and at Kp2/Kp1 = 1.0659 every binding row that the benches judge holds. The string is NMOS while the NRL is PMOS, so the two move apart over sf and fs, and the window with the gain held at every V_C is empty (1.0837 above 1.0757). The gain falls to 27.1 dB at fs and 1.4 V, which misses dc_gain_vc_range, a row that today's block meets, and to 31.8 dB at fs and 1.8 V against 47.2 dB today.

Tuning and THD are the same in every design, because the tune and thd benches hold the outputs, so the load does not enter them.

Conclusion
----------

No size was found in which the NRL carries the gain and every row still holds. The NRL's own channel cannot do it within the supply, because its mismatch sigma at the g_out that the fault needs is about twice what the window allows (attempts 1 and 2). A conductance added for the NRL to cancel (attempt 3) catches the fault with small mismatch, but it costs 15 dB of DC gain and misses dc_gain_vc_range, so it makes the design weaker only so that the fault is caught, and it is not adopted. Today's design stays in the schematic and the layout, and the fault nrl_removed stays in ``signoff/pending`` as out of reach, with these three attempts as its record. The best figure of a design that holds its rows is today's gain of 51.2 dB with Kp2 = Kp1 (sf, on the schematic).

Noise at ss_hot
---------------

The stretch row input_noise is missed at ss_hot by 1.2 nV/rtHz after extraction (101.2 nV/rtHz), and by 1.4 nV/rtHz on the schematic (101.4 nV/rtHz). The injection mirror MI gives the largest share, 54.2 nV/rtHz at ss_hot on the schematic. Attempt 3 adds 0.5 nV/rtHz, and attempts 1 and 2 more than double the noise. The change that would close the row is source degeneration of MI: one rppd segment of the bias string (14.2 kOhm at tt) in the sources of MIA, MIB and MD lowers the noise at ss_hot to 98.9 nV/rtHz on the schematic and at tt from 79.0 to 76.8 nV/rtHz. The resistor's drop lowers the replica's drain, though, and g_out at V_C = 2.2 V rises from 59.5 nS to 98.2 nS at ss_hot (79.5 nS to 149.2 nS at tt), which points to M3R losing its saturation margin at the largest V_C. MI and MD would have to be sized again for that headroom before the change could be drawn, and that was not done here.

Figures
-------

The first table gives each design at a glance. The least gain is over every corner and V_C, the gain at Kp2 = Kp1 over the corners at 1.8 V, and the mismatch figures are g_out at tt and 1.4 V over 40 samples. The estimated area is today's drawn area plus the change in MOS gate and rppd area, scaled by today's ratio of block area to that device area, so it counts the MIM and wiring as growing with the devices. The rows missed are those that ``signoff sim`` printed as missed on the schematic, stretch rows included. The area row was not judged, because no design was laid out.

.. include:: nrl_study_figures.rst
