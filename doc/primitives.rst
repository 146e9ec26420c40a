Layout primitives
=================

The library has six layout primitives. Each is one Tcl file in ``layout/primitives/`` with the same four procedures:

.. list-table::
   :header-rows: 1

   * - procedure
     - what it does
   * - ``defaults``
     - returns the parameter dictionary
   * - ``check``
     - rejects a missing or unknown key, a garbled value and any value outside its range, with a message that names the parameter and its limit
   * - ``draw``
     - paints into the current Magic cell and returns the port boxes and the outline
   * - ``netlist``
     - writes the intended subcircuit, which is the LVS reference of a sample

Devices are drawn through the kit's Magic generators, one finger, segment or capacitor unit per instance, and routed by the primitive. No kit cell is copied. Every number is written as a plain decimal in um, on the kit's 5 nm grid unless a section says otherwise.

The pictures are rendered from the GDS that ``make`` builds. Run ``make pictures`` to render them again after a change, which calls ``doc/render.py`` in KLayout's Python with the kit's layer colours.

matched_pair
------------

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - type
     - nmos, pmos
     - sg13_hv_nmos or sg13_hv_pmos
   * - w
     - 0.30 um to 10 um, on the 5 nm grid
     - finger width
   * - w2
     - empty, or as w
     - finger width of A2 and B2 in form quad (empty means w)
   * - l
     - 0.45 um (nmos) or 0.40 um (pmos) to 10 um, on the 5 nm grid
     - gate length
   * - fingers
     - 1, or even from 2 to 64 (even only in form quad)
     - fingers per device
   * - dummies
     - 1 to 4
     - dummy fingers at each end, tied to the bulk
   * - dummy_l
     - empty, or the device's least length to l
     - gate length of the dummies (empty means l)
   * - buses
     - beside, over
     - drain and source buses above the row, or across the fingers
   * - source
     - shared, split
     - one source bus S, or SA and SB
   * - tie
     - 0, 1
     - bulk tie diffusion under the bulk rail (0 leaves the rail for a guard ring to feed)
   * - form
     - pair, quad, wells
     - see below

Gates drop to Metal2 buses below the row. With ``buses beside``, drains and sources rise on Metal1 to Metal2 buses above the row. With ``buses over``, those buses run across the fingers inside their width, and each contact stripe takes a via1 straight up to its bus, which saves the channel above the row. The check refuses ``over`` when the finger width cannot hold the row's buses at the kit's Metal2 spacing: w (and w2) must be at least 0.43 um plus 0.51 um for each bus after the first, 1.45 um for three buses and 1.96 um for four. The drains take the outer buses, each beside a bus of its own device or the shared source, so both drains see the same coupling. A dummy shorter than the devices (``dummy_l``) keeps the end finger's diffusion and poly neighbour at a fraction of a long device's slot. Each form has its own ports, each labelled in the top cell. Besides the port boxes, ``draw`` returns each device finger's drain and source stripes.

.. list-table::
   :header-rows: 1

   * - form
     - devices
     - finger order
     - ports
   * - pair
     - A and B
     - ABBA repeated
     - DA, DB, GA, GB, S (or SA and SB), B
   * - quad
     - A1 and B1 diode-connected, A2 and B2 cross-coupled, one source node, as in a negative-resistance load
     - A1 B1 A2 B2 B2 A2 B1 A1 repeated
     - DA, DB, S, B
   * - wells
     - PMOS A and B, each in an NWell of its own tied to its source by a closed ntap ring
     - A fingers in the left well, B in the right, mirrored about the gap
     - DA, DB, GA, GB, SA, SB

A pair of single fingers (``fingers 1``) cannot share a centroid and is placed side by side, A then B.

Form quad sets the ratio of the cross-coupled to the diode-connected devices through w2, so a ratio slightly above 1 is set by width within one centroid. Form wells serves a PMOS whose body must follow its source. The tie of each well is a closed ntap ring round the well's fingers (0.50 um wide, 0.40 um clear of the fingers and above every bus over them), so that the fingers lie inside a ring of their own well, as the library's guard-ring rule asks (doc/rules.rst). Its two wells keep the 1.80 um of NW.b1 between them, and they cannot be interleaved, so that form is mirrored but not common centroid.

.. figure:: pictures/mp_pmos_quad.png

   The sample mp_pmos_quad, a PMOS quad with 2.1 um cross-coupled fingers against 2.0 um diode fingers.


mirror
------

The mirror copies the current of its input device IN to each output OUT1 to OUTn in the ratio of their finger counts. The input and output devices all have the same finger width and length. All fingers stand in one row whose order is a palindrome, so the centroid of every device lies exactly at the row centre (for example, 2 input and 4 output fingers give OUT1 IN OUT1 OUT1 IN OUT1 between the dummies). Because only the centre slot of a palindrome is unpaired, at most one device can have an odd finger count, and the check refuses any other set of counts. A 1:1 mirror is therefore drawn as 2:2, and 1:1:4 as 2:2:8.

With ``cascode 1``, each device gets a cascode device of length ``cascode_l`` with the same finger count, in a second row above the first in the same order. The cascode gates go to CG, which you bias from outside, and the bottom gates go to IN, which is the drain of the input cascode (the wide-swing arrangement). Each branch has an internal node between its bottom drains and its cascode sources.

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - type
     - nmos, pmos
     - sg13_hv_nmos or sg13_hv_pmos
   * - w
     - 0.30 um to 10 um, on the 5 nm grid
     - finger width of every device
   * - l
     - 0.45 um (nmos) or 0.40 um (pmos) to 10 um, on the 5 nm grid
     - gate length of the input and output devices
   * - input_fingers
     - 1 to 64
     - fingers of the input device
   * - output_fingers
     - a list of 1 to 8 counts, each 1 to 64
     - fingers of OUT1, OUT2 and so on
   * - cascode
     - 0, 1
     - cascode devices above every branch
   * - cascode_l
     - as l
     - gate length of the cascode devices, checked even when ``cascode`` is 0
   * - dummies
     - 1 to 4
     - dummy fingers at each end of each row, tied to the bulk
   * - dummy_l
     - empty, or the device's least length to l (empty with cascode 1)
     - gate length of the dummies (empty means l)
   * - buses
     - beside, over (beside with cascode 1)
     - drain and source buses above the row, or across the fingers
   * - tie
     - 0, 1
     - bulk tie diffusion under each bulk rail (0 leaves the rails for a guard ring or the level above to feed)
   * - ring
     - none, ptap (nmos) or ntap (pmos)
     - guard ring around the mirror, strapped to the bulk rails

The whole row holds at most 128 fingers. The lengths and counts must be written as plain decimal numbers.

.. list-table::
   :header-rows: 1

   * - port
     - connects
   * - IN
     - input drain (the input cascode's drain with cascode on) and every bottom gate
   * - OUT1 to OUTn
     - output drains (the output cascodes' drains with cascode on)
   * - CG
     - cascode gates, with cascode on only
   * - S
     - sources of the bottom devices
   * - B
     - bulk, the bulk rails and the guard ring

The bottom row sits above the bulk rail with the IN gate bus between them, and its drains and sources rise on Metal1 to Metal2 buses above it, or with ``buses over`` take a via1 straight up to buses across the fingers, under the same width rule as matched_pair. With two outputs the buses run OUT1, IN, S, OUT2, so each output lies beside one quiet bus and both see the same coupling. The cascode row is placed upside down above those buses, so that its drains and sources drop into the same channel and its gates rise to CG under a second bulk rail. Metal1 links at the row ends join the IN gate bus to the IN drain bus and the two bulk rails to each other. Each link keeps 0.6 um from the dummy strap beside it, because a dummy strap over a finger wider than 10 um is wide metal under M1.f.

.. figure:: pictures/mirror_nmos_cascode.png

   The sample mirror_nmos_cascode, an NMOS cascode mirror 1:1:2 inside a ptap guard ring.


guard_ring
----------

The guard ring is a closed ring of tie diffusion with one row of contacts and Metal1 over its whole width, labelled with its net. A ptap ring (hvpsd) ties the substrate around a PWell region. An ntap ring (hvnsd) ties an NWell, and the primitive draws that NWell over the ring and everything inside it, 0.62 um beyond the ring (NW.e1). The ring is sized from the box that it encloses.

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - type
     - ptap, ntap
     - substrate tie ring, or NWell tie ring with the NWell drawn over the whole region
   * - inner
     - x1 y1 x2 y2 in um, at least 1 um on each side, on the 5 nm grid
     - the box that the ring encloses
   * - width
     - 0.30 um to 5 um
     - ring width, at least one 0.16 um contact row with its diffusion enclosure
   * - net
     - a name
     - the label on the ring's Metal1

.. figure:: pictures/mp_nmos_ring.png

   The sample mp_nmos_ring, an NMOS pair inside a ptap guard ring strapped to its bulk rail.


rppd_string
-----------

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - w
     - 0.50 um to 1000 um, on the 0.01 um grid
     - segment width
   * - l
     - 0.50 um to 1000 um, on the 0.01 um grid
     - segment length, the rppd body under SalBlock
   * - segments
     - 1 to 64
     - segments in series from A to B
   * - dummies
     - 0 to 4
     - dummy segments at each end, shorted to SUB

The limits of w and l are the kit's rppd range. Both must lie on the 0.01 um grid, because the generator draws each segment about its centre and half of each size must fall on the 5 nm grid.

Each segment is drawn once by ``sg13g2::rppd_draw`` with ``bar 0`` and no guard ring, and placed as an instance. The segments stand 0.84 um apart (poly to poly), which keeps their SalBlocks apart by more than Sal.b, and Metal1 straps join them at alternate ends. Port A is the lower end of the first segment and B the free end of the last one. A hvpsd tie strip runs under the row and carries SUB, the bulk terminal of the kit's rppd subcircuit. Each dummy has both ends strapped together and down to this strip, so LVS sees a resistor shorted to SUB and drops it. The intended netlist therefore holds one rppd instance per active segment and no dummy. The ports A, B and SUB are labelled on Metal1 in the top cell.

Magic writes the rppd bodies without EXTBlock (111/0). The kit's output rule for that layer yields no shape, and without it the kit's recognition of rppd (PolyRes, EXTBlock, SalBlock and pSD) finds no device when the GDS is read back for LVS. The GDS rule in the Makefile therefore runs ``layout/extblock.py`` with KLayout's Python (``PYTHON_EXE``, default ``/opt/eda/bin/python3``) on every GDS that Magic writes. The script finds each rppd body as PolyRes inside pSD and SalBlock without nSD, covers the body and its end caps with EXTBlock 0.18 um beyond the poly (Rppd.d) and closes gaps below 0.31 um (EXTB.b). A GDS without rppd is left as Magic wrote it.

``make check-resistors`` checks the resistor sizes. It extracts every sample that holds rppd with ``signoff extract`` and compares w, l and b of each segment with the committed reference netlist, within 1 %. The sign-off's LVS merges series segments before it compares their sizes, so an error in one segment that another offsets would pass there. Magic extracts each segment as an instance of its own and does not merge series segments, so the check compares segment by segment. Shorted dummies are dropped on both sides, and the segments are paired after sorting by size. The check fails on a missing or unreadable netlist, an unparsed device line and a count mismatch. ``make test`` runs it after the sign-off run.

The test ``rppd_resistance`` runs one ngspice operating point of the intended netlists at 27 C and compares the resistance with the hand value N (260 ohm/sq l/(w + 0.012 um) + 2 x 35 ohm um/w). Here 260 ohm/sq is the typical sheet resistance and 35 ohm um the end resistance per end. The model widens the body by 6 nm in the rppd subcircuit and by another 6 nm through xw in its model card, hence the 0.012 um. In the ``tclsh tests/run.tcl`` run of this branch the model gave 41745.0 ohm for rs_typ and 393.9 ohm for rs_min, equal to the hand values to within 0.01 %. The test allows 0.5 %.

.. figure:: pictures/rs_typ.png

   The sample rs_typ, eight rppd segments of 0.50 um by 10 um with a dummy at each end.


cmim_array
----------

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - w
     - 1.54 um to 1000 um (more at close spacing, see below), on the 0.01 um grid, and w + spacing at least 3.28 um
     - MIM width of one unit
   * - l
     - 1.54 um to 1000 um (more at close spacing, see below), on the 0.01 um grid
     - MIM length of one unit
   * - rows
     - 1 to 16
     - rows of units, dummies not counted
   * - columns
     - 1 to 16
     - units in each row, dummies not counted
   * - pattern
     - one string of A and B for each row, top row first
     - which capacitor each unit belongs to
   * - dummy_ring
     - 0, 1
     - a ring of dummy units around the array
   * - spacing
     - 0.60 um (MIM.b) to 10 um, on the 5 nm grid
     - MIM space between neighbouring units in a row

The defaults are the integrator's array: one row ABBAABBA of 9.08 um units at 0.60 um spacing, with a dummy ring. A pattern of A alone is one capacitor. With B as well, both must have the same number of units and both centroids must lie at the centre of the array. A unit is also held to at most 8 pF, the kit's largest cap_cmim, and the whole array, dummies included, to at most 174,800 um2 of MIM, the most that MIM.gR recommends for a chip.

Each unit is drawn once by the kit's generator and placed as an instance. Its guard option stays off, because it would make the unit a cap_rfcmim. One Metal5 sheet joins every bottom plate. TopMetal1 tracks run below, between and above the rows, the even ones for A and the odd ones for B, so every unit reaches a track of its own capacitor with a straight strap. A's tracks join in a spine on the left of the array and B's on the right. A dummy unit has its top plate strapped into the free end of a track, or into a strip beyond the dummy rows, and from there through TopVia1 to the Metal5 sheet. Both of its plates are on BOT, so LVS drops it as shorted.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - A
     - TopMetal1
     - top plates of capacitor A, labelled on the left spine
   * - B
     - TopMetal1
     - top plates of capacitor B, labelled on the right spine (two capacitors only)
   * - BOT
     - Metal5
     - every bottom plate and every dummy, labelled along the bottom edge

The kit allows a cap_cmim side down to 1.14 um (MIM.a) and an area down to 1.30 um2 (MIM.f). The generator needs more. It places its 0.42 um Vmim cuts 0.36 um inside a top-plate contact that is itself inset in the MIM, so each side must be 1.14 um plus twice that inset. The inset is the generator's own 0.20 um at a spacing of 1.24 um or more. At closer spacing it grows, up to 0.52 um at 0.60 um, so that the plates of neighbouring units stay 1.64 um apart (TM1.b). The generator widens a plate to 1.64 um (TM1.a) where the contact is narrower, which is why a row also needs w + spacing of at least 3.28 um. The smallest unit is therefore 1.54 um by 1.54 um, at a spacing of 1.74 um. The check reports whichever of these limits a unit breaks. Each side must lie on the 0.01 um grid, because the generator draws the unit about its centre and rounds half of each side to the 5 nm grid.

One unit is 1.5 fF/um2 of area plus 0.04 fF/um of perimeter, the CJ and CJSW of the kit's ngspice model (the generator's own cperi of 0.19 fF/um is not used). A 9.08 um unit is 125.1 fF, so four make 0.50 pF. ``tests/test_cmim_value.tcl``, run by ``make test``, simulates the reference netlist of every sample with cap_typ from cornerCAP.lib, takes each capacitor from an AC run at 1 MHz and requires it to agree with this hand value to 1 %.

The tracks add wiring capacitance from each top plate to BOT. In one row the two capacitors see nearly the same, and ``signoff extract signoff/olive_ladder.toml cmim_pair`` gives 22.4 fF for A and 20.8 fF for B. With an even number of rows A owns one track more than B, so it carries more (6.9 fF against 3.3 fF in cmim_min). An odd number of rows gives both the same number of tracks.

.. figure:: pictures/cmim_pair.png

   The sample cmim_pair, the integrator's two 0.50 pF capacitors in one row ABBAABBA with a dummy ring.


moscap_array
------------

The MOS capacitor array gives a grounded node its capacitance from sg13_hv_nmos gate oxide in strong inversion. Every unit is one sg13_hv_nmos device whose drain, source and bulk are tied to B, and whose gate is on G. With G at the node's common mode (about 1.76 V) and B on vss, the channel is inverted and the unit holds about 93 % of its oxide capacitance. The units stand in rows inside one ptap guard ring, which is B.

.. list-table::
   :header-rows: 1

   * - key
     - range
     - meaning
   * - side
     - 5 um to 20 um, on the 0.01 um grid up to 10 um and on the 0.02 um grid above
     - side of a unit's square of gate
   * - columns
     - 1 to 128
     - units in each row
   * - rows
     - 1 to 16, and no more than LU.b allows
     - rows of units

The defaults are one row of four 10 um units. The range of side keeps the model's gate capacitance per area within 2 % of the 10 um unit's, which ``make check-moscap`` verifies at both ends (see below). The valid range that the kit's hv model card states ends at 10 um of finger width and length. A unit of up to 10 um is therefore one square finger, with w and l equal to side. A larger unit is one device of four square fingers of half the side (ng = 4, w = 2 side, l = side / 2), so a 20 um unit is four fingers of 10 um by 10 um. A single finger of 20 um by 20 um would lie outside the model's range, and two fingers of 10 um by 20 um as well. Four square fingers keep the gate length between 5 um and 10 um, where the capacitance per area is that of the one-finger units. Each finger is drawn about its centre, so its side must lie on the 0.01 um grid, which is why a side above 10 um lies on the 0.02 um grid.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - G
     - Metal2
     - every gate, labelled on the lowest gate bus
   * - B
     - Metal1
     - every drain, source and bulk, and the ptap ring, labelled on the ring's lower side

Each unit is drawn once by ``sg13g2::sg13_hv_nmos_draw`` with its gate contacts on top and no vias or guard ring, and placed as an instance. Even rows stand upright and odd rows are placed upside down, so that each pair of rows faces one Metal2 gate bus, with their gate contacts 0.6 um apart. Every gate contact takes via1 cuts at about 1 um pitch up to its bus. The drain and source stripes of every unit run on Metal1 straight to the ring, or to a Metal1 rail between two pairs of rows that runs across to both sides of the ring. A Metal2 spine at the left end joins the gate buses when there are more than two rows.

The rails carry no tie diffusion, so the ring is the only substrate tie. The check works out the farthest distance from any N+ Activ, channels included, to the ring, from the same geometry that ``draw`` uses, and refuses an array where it exceeds the 20 um of LU.b. In rows of four or more 10 um units this allows three rows (17.03 um) and refuses four (21.72 um). A narrower array allows more rows, because the ring's sides come closer, and three columns of 10 um units may have any number of rows. ``draw`` refuses to go on if the kit's generator draws a unit other than the check assumes, and a test holds the check's distance of every sample equal to the figure of the library's own LU.b rule ("Own layout rules", section "Latch-up LU.b").

A unit's capacitance is measured by ``make check-moscap`` (``benches/moscap_check.py``). It extracts moscap_unit and moscap_row with ``signoff extract`` and runs each extracted netlist in plain ngspice at 138 kHz at tt, ss_hot and ff_cold, with G at the node's common mode of that corner (gate_v of ``sizing/moscap.toml``) and B on vss. Each unit is compared with the vb = 0 entry of ``sizing/moscap.toml``, which ``make moscap`` takes from the schematic device. The device part, the total less the wiring capacitance that the extraction puts on G, must lie within 1 % of the table and within 0.1 % of the table's device run again with pre_layout = 0, as Magic extracts it. The total must lie within 4 % of the table. At tt the device part is also compared with the oxide by hand, 3.9 x 8.854 pF/m over the 7.4256 nm of toxo in the kit's model card, times the 93 % that the model holds in inversion at tt ("Tuning range of elliptic_lpf", section "Gate capacitance"), which is 432.47 fF for a 10 um unit. It must lie within 5 % of it. The check then runs the model alone at tt for a unit of each side at the ends of the range and of each drawing (5 um, 10.02 um and 20 um) and holds its capacitance per area within 2 % of the 10 um unit's. The make check-moscap run of 2026-12-25 gave the figures below, each for one unit of moscap_unit.

.. list-table::
   :header-rows: 1

   * - corner
     - table (fF)
     - device part (fF)
     - wiring (fF)
     - total (fF)
     - total against the table
   * - tt
     - 434.22
     - 430.89
     - 12.82
     - 443.71
     - 1.0219
   * - ss_hot
     - 415.91
     - 412.62
     - 12.82
     - 425.44
     - 1.0229
   * - ff_cold
     - 454.61
     - 451.24
     - 12.82
     - 464.06
     - 1.0208

Each unit of moscap_row gave the same device part and 12.74 fF of wiring. The device part at tt lies 0.36 % below the hand figure. It lies 0.77 % below the table at every corner, and equals the table's device with pre_layout = 0 to 0.01 %, because the extracted device carries pre_layout = 0, with which the model shortens the gate overlap by 10 nm. Most of the wiring is not wiring. The generated 10 um unit alone, extracted by hand in Magic with the kit's rules on 2026-12-25, already gave 10.60 fF from its gate to the substrate, because the kit's Magic extraction rules count the gate poly's area and perimeter capacitance to the substrate over the channel too, which the model holds already as gate capacitance. The total is kept as ``signoff extract`` gives it, because the sign-off simulates that netlist, so a node built from these units holds about 2 % more than the table at every corner. In the same run the model gave 4.4182 fF/um2 at a 5 um side, 4.3422 fF/um2 at 10 um, 4.3817 fF/um2 at 10.02 um (four fingers of 5.01 um) and 4.3241 fF/um2 at 20 um (four fingers of 10 um), within 1.8 % of the 10 um unit.

.. figure:: pictures/moscap_small.png

   The sample moscap_small, two rows of three 5 um units facing one gate bus, inside their ptap ring.


Sample cells
------------

The samples are defined in one table per primitive under ``layout/samples/``. Their LVS references beside them (``layout/samples/*.spice``) are generated by ``layout/netlist.tcl`` from the same tables. After you change a sample, run ``make refresh`` and commit the netlists, because the sign-off compares the committed copies with freshly generated ones.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
   * - mp_nmos_split
     - NMOS pair, 4 fingers each of 2 um by 1 um, split sources, own tie
   * - mp_nmos_ring
     - NMOS pair with a shared source inside a ptap guard ring
   * - mp_pmos_ring
     - PMOS pair in NWell inside an ntap guard ring
   * - mp_nmos_min
     - NMOS pair at the smallest legal size, 0.30 um by 0.45 um
   * - mp_pmos_quad
     - PMOS quad, cross-coupled fingers 2.1 um against 2.0 um
   * - mp_pmos_wells
     - PMOS pair in two source-tied NWells
   * - mp_nmos_single
     - NMOS pair of single fingers of 2 um by 1 um, side by side
   * - mp_nmos_over
     - NMOS pair, 2 fingers each of 9.485 um by 10 um, buses over the fingers, 1 um dummies
   * - mp_pmos_quad_over
     - PMOS quad of 2.05 um and 2.04 um by 10 um fingers, buses over the fingers, 1 um dummies
   * - mp_pmos_wells_over
     - PMOS pair in two source-tied NWells, four buses over 1.96 um fingers (the least width for four)
   * - mp_nmos_short_dummy
     - NMOS pair of 2 um by 4 um fingers with two 0.45 um dummies at each end, inside a ptap guard ring
   * - mirror_nmos_1to2
     - NMOS mirror 1:2, 2 input and 4 output fingers of 2 um by 2 um, own tie
   * - mirror_nmos_min
     - NMOS mirror at the smallest legal size, 0.30 um by 0.45 um, 1 input and 2 output fingers
   * - mirror_nmos_cascode
     - NMOS cascode mirror 1:1:2 (2, 2 and 4 fingers of 2 um by 2 um, cascodes 1 um long) inside a ptap guard ring
   * - mirror_pmos_ring
     - PMOS mirror 1:1, 2 and 2 fingers of 2 um by 2 um, inside an ntap guard ring
   * - mirror_pmos_cascode
     - PMOS cascode mirror 1:2 (1 and 2 fingers of 1 um by 1 um, cascodes 2 um long), 2 dummies at each end, fed only by its ntap guard ring
   * - mirror_pmos_over
     - PMOS mirror 1:4:4 of 3.515 um by 10 um fingers, buses over the fingers, 1 um dummies
   * - mirror_nmos_over_ring
     - NMOS mirror 2:2:2 of 1.96 um by 2 um fingers, four buses over the fingers, inside a ptap guard ring
   * - mirror_nmos_short_dummy
     - NMOS mirror 1:2 of 2 um by 4 um fingers with two 0.5 um dummies at each end
   * - rs_typ
     - rppd string of 8 segments of 0.50 um by 10 um, one dummy at each end
   * - rs_min
     - rppd string at the smallest legal size, one segment of 0.50 um by 0.50 um and no dummy
   * - rs_wide
     - rppd string of 3 segments of 2 um by 5 um, two dummies at each end
   * - cmim_single
     - one capacitor of 2 x 3 units of 6 um by 8 um, spacing 1.0 um, no dummy ring
   * - cmim_pair
     - the integrator's array, two 0.50 pF capacitors in one row ABBAABBA of 9.08 um units with a dummy ring
   * - cmim_min
     - two capacitors AB over BA at the smallest legal unit, 1.54 um by 1.54 um at a spacing of 1.74 um, with a dummy ring
   * - moscap_unit
     - one 10 um MOS capacitor unit, the unit of ``sizing/moscap.toml``
   * - moscap_row
     - one row of four 10 um units
   * - moscap_small
     - two rows of three units at the least side, 5 um, sharing one gate bus
   * - moscap_wide
     - one row of two units at the largest side, 20 um, each four fingers of 10 um
   * - moscap_rows
     - three rows of four 10 um units, the most rows that LU.b allows in this row length (17.03 um)
