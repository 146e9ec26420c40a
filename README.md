# olive-ladder

olive-ladder is an open library of Magic layout primitives for IHP SG13G2 thick-oxide (3.3 V) analog design, and of the Gm-C blocks built from them. Every cell uses only sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd from the kit.

The central block will be a fully differential Gm-C integrator after "Design of a low-voltage CMOS Gm-C continuous-time filter" (section 2.1 for the transconductor, figure 2 for the load). It combines a series composite transconductor tuned by V_C, a negative-resistance load with triode common-mode feedback, and 2 x 0.5 pF of cap_cmim. A 138 kHz third-order elliptic lowpass and a Gm-ratio VGA will be built from instances of it.

## What is built so far

Five primitives are drawn and checked by the sign-off on sample cells. The integrator, the filter and the VGA are not built yet. `signoff/pending` lists every part that is still open, with its reason.

| primitive | file | what it draws |
|---|---|---|
| matched_pair | `layout/primitives/matched_pair.tcl` | two sg13_hv_nmos or sg13_hv_pmos devices A and B in one common-centroid row (ABBA repeated), or a cross-coupled quad, or a PMOS pair in two source-tied wells, with dummy fingers at both ends, shared or split sources and a bulk tie |
| mirror | `layout/primitives/mirror.tcl` | a current mirror of sg13_hv_nmos or sg13_hv_pmos with one diode-connected input and one or more outputs in one common-centroid row, with dummy fingers, a bulk tie, optional cascodes and an optional guard ring |
| guard_ring | `layout/primitives/guard_ring.tcl` | a closed ptap ring around a PWell region, or an ntap ring around an NWell region, with contacts and Metal1 |
| rppd_string | `layout/primitives/rppd_string.tcl` | straight rppd segments side by side, joined in Metal1 into one series string, with dummy segments at both ends and a substrate tie |
| cmim_array | `layout/primitives/cmim_array.tcl` | a rows by columns array of cap_cmim units holding one capacitor, or two interleaved in common centroid, with an optional ring of dummy units |

Each primitive file holds three procedures. `defaults` returns the parameter dictionary, `check` rejects a missing or unknown key, a garbled value and any value outside its range with a message that names the parameter and its limit, and `draw` paints into the current Magic cell and returns the port boxes. Devices are drawn through the kit's Magic generators (`sg13g2::sg13_hv_nmos_draw`, `sg13g2::sg13_hv_pmos_draw`, `sg13g2::rppd_draw` and `sg13g2::cap_cmim_draw`), one finger, segment or capacitor unit per instance, and routed by the primitive. No kit cell is copied.

### matched_pair parameters

| key | range | meaning |
|---|---|---|
| type | nmos, pmos | sg13_hv_nmos or sg13_hv_pmos |
| w | 0.30 um to 10 um, on the 5 nm grid | finger width |
| w2 | empty, or as w | finger width of A2 and B2 in form quad (empty means w) |
| l | 0.45 um (nmos) or 0.40 um (pmos) to 10 um, on the 5 nm grid | gate length |
| fingers | even, 2 to 64 | fingers per device |
| dummies | 1 to 4 | dummy fingers at each end, tied to the bulk |
| source | shared, split | one source bus S, or SA and SB |
| tie | 0, 1 | bulk tie diffusion under the bulk rail (0 leaves the rail for a guard ring to feed) |
| form | pair, quad, wells | see below |

Drains and sources rise on Metal1 to Metal2 buses above the row, and gates drop to Metal2 buses below it. Each form has its own ports, each labelled in the top cell.

| form | devices | finger order | ports |
|---|---|---|---|
| pair | A and B | ABBA repeated | DA, DB, GA, GB, S (or SA and SB), B |
| quad | A1 and B1 diode-connected, A2 and B2 cross-coupled, one source node, as in a negative-resistance load | A1 B1 A2 B2 B2 A2 B1 A1 repeated | DA, DB, S, B |
| wells | PMOS A and B, each in an NWell of its own tied to its source | A fingers in the left well, B in the right, mirrored about the gap | DA, DB, GA, GB, SA, SB |

Form quad sets the ratio of the cross-coupled to the diode-connected devices through w2, so a ratio slightly above 1 is set by width within one centroid. Form wells serves a PMOS whose body must follow its source. Its two wells keep the 1.80 um of NW.b1 between them, and they cannot be interleaved, so that form is mirrored but not common centroid.

### mirror parameters

The mirror copies the current of its input device IN to each output OUT1 to OUTn in the ratio of their finger counts. The input and output devices all have the same finger width and length. All fingers stand in one row whose order is a palindrome, so the centroid of every device lies exactly at the row centre (for example, 2 input and 4 output fingers give OUT1 IN OUT1 OUT1 IN OUT1 between the dummies). Because only the centre slot of a palindrome is unpaired, at most one device can have an odd finger count, and the check refuses any other set of counts. A 1:1 mirror is therefore drawn as 2:2, and 1:1:4 as 2:2:8.

With `cascode 1`, each device gets a cascode device of length `cascode_l` with the same finger count, in a second row above the first in the same order. The cascode gates go to CG, which you bias from outside, and the bottom gates go to IN, which is the drain of the input cascode (the wide-swing arrangement). Each branch has an internal node between its bottom drains and its cascode sources.

| key | range | meaning |
|---|---|---|
| type | nmos, pmos | sg13_hv_nmos or sg13_hv_pmos |
| w | 0.30 um to 10 um, on the 5 nm grid | finger width of every device |
| l | 0.45 um (nmos) or 0.40 um (pmos) to 10 um, on the 5 nm grid | gate length of the input and output devices |
| input_fingers | 1 to 64 | fingers of the input device |
| output_fingers | a list of 1 to 8 counts, each 1 to 64 | fingers of OUT1, OUT2 and so on |
| cascode | 0, 1 | cascode devices above every branch |
| cascode_l | as l | gate length of the cascode devices, checked even when `cascode` is 0 |
| dummies | 1 to 4 | dummy fingers at each end of each row, tied to the bulk |
| tie | 0, 1 | bulk tie diffusion under each bulk rail (0 leaves the rails for a guard ring or the level above to feed) |
| ring | none, ptap (nmos) or ntap (pmos) | guard ring around the mirror, strapped to the bulk rails |

The whole row holds at most 128 fingers. The lengths and counts must be written as plain decimal numbers.

| port | connects |
|---|---|
| IN | input drain (the input cascode's drain with cascode on) and every bottom gate |
| OUT1 to OUTn | output drains (the output cascodes' drains with cascode on) |
| CG | cascode gates, with cascode on only |
| S | sources of the bottom devices |
| B | bulk, the bulk rails and the guard ring |

The bottom row sits above the bulk rail with the IN gate bus between them, and its drains and sources rise on Metal1 to Metal2 buses above it. The cascode row is placed upside down above those buses, so that its drains and sources drop into the same channel and its gates rise to CG under a second bulk rail. Metal1 links at the row ends join the IN gate bus to the IN drain bus and the two bulk rails to each other.

### guard_ring parameters

| key | range | meaning |
|---|---|---|
| type | ptap, ntap | substrate tie ring, or NWell tie ring with the NWell drawn over the whole region |
| inner | x1 y1 x2 y2 in um, at least 1 um on each side, on the 5 nm grid | the box that the ring encloses |
| width | 0.30 um to 5 um | ring width, at least one 0.16 um contact row with its diffusion enclosure |
| net | a name | the label on the ring's Metal1 |

### rppd_string parameters

| key | range | meaning |
|---|---|---|
| w | 0.50 um to 1000 um, on the 0.01 um grid | segment width |
| l | 0.50 um to 1000 um, on the 0.01 um grid | segment length, the rppd body under SalBlock |
| segments | 1 to 64 | segments in series from A to B |
| dummies | 0 to 4 | dummy segments at each end, shorted to SUB |

The limits of w and l are the kit's rppd range. Both must lie on the 0.01 um grid, because the generator draws each segment about its centre and half of each size must fall on the 5 nm grid.

Each segment is drawn once by `sg13g2::rppd_draw` with `bar 0` and no guard ring, and placed as an instance. The segments stand 0.84 um apart (poly to poly), which keeps their SalBlocks apart by more than Sal.b, and Metal1 straps join them at alternate ends. Port A is the lower end of the first segment and B the free end of the last one. A hvpsd tie strip runs under the row and carries SUB, the bulk terminal of the kit's rppd subcircuit. Each dummy has both ends strapped together and down to this strip, so LVS sees a resistor shorted to SUB and drops it. The intended netlist therefore holds one rppd instance per active segment and no dummy. The ports A, B and SUB are labelled on Metal1 in the top cell.

Magic writes the rppd bodies without EXTBlock (111/0). The kit's output rule for that layer yields no shape, and without it the kit's recognition of rppd (PolyRes, EXTBlock, SalBlock and pSD) finds no device when the GDS is read back for LVS. The GDS rule in the Makefile therefore runs `layout/extblock.py` with KLayout's Python (`PYTHON_EXE`, default `/opt/eda/bin/python3`) on every GDS that Magic writes. The script finds each rppd body as PolyRes inside pSD and SalBlock without nSD, covers the body and its end caps with EXTBlock 0.18 um beyond the poly (Rppd.d) and closes gaps below 0.31 um (EXTB.b). A GDS without rppd is left as Magic wrote it.

`make check-resistors` checks the resistor sizes. It extracts every sample that holds rppd with `signoff extract` and compares w, l and b of each segment with the committed reference netlist, within 1 %. The sign-off's LVS merges series segments before it compares their sizes, so an error in one segment that another offsets would pass there. Magic extracts each segment as an instance of its own and does not merge series segments, so the check compares segment by segment. Shorted dummies are dropped on both sides, and the segments are paired after sorting by size. The check fails on a missing or unreadable netlist, an unparsed device line and a count mismatch. `make test` runs it after the sign-off run.

The test `rppd_resistance` runs one ngspice operating point of the intended netlists at 27 C and compares the resistance with the hand value N (260 ohm/sq l/(w + 0.012 um) + 2 x 35 ohm um/w). Here 260 ohm/sq is the typical sheet resistance and 35 ohm um the end resistance per end. The model widens the body by 6 nm in the rppd subcircuit and by another 6 nm through xw in its model card, hence the 0.012 um. In the `tclsh tests/run.tcl` run of this branch the model gave 41745.0 ohm for rs_typ and 393.9 ohm for rs_min, equal to the hand values to within 0.01 %. The test allows 0.5 %.

### cmim_array parameters

| key | range | meaning |
|---|---|---|
| w | 1.54 um to 1000 um (more at close spacing, see below), on the 0.01 um grid, and w + spacing at least 3.28 um | MIM width of one unit |
| l | 1.54 um to 1000 um (more at close spacing, see below), on the 0.01 um grid | MIM length of one unit |
| rows | 1 to 16 | rows of units, dummies not counted |
| columns | 1 to 16 | units in each row, dummies not counted |
| pattern | one string of A and B for each row, top row first | which capacitor each unit belongs to |
| dummy_ring | 0, 1 | a ring of dummy units around the array |
| spacing | 0.60 um (MIM.b) to 10 um, on the 5 nm grid | MIM space between neighbouring units in a row |

The defaults are the integrator's array: one row ABBAABBA of 9.08 um units at 0.60 um spacing, with a dummy ring. A pattern of A alone is one capacitor. With B as well, both must have the same number of units and both centroids must lie at the centre of the array. A unit is also held to at most 8 pF, the kit's largest cap_cmim, and the whole array, dummies included, to at most 174,800 um2 of MIM, the most that MIM.gR recommends for a chip.

Each unit is drawn once by the kit's generator and placed as an instance. Its guard option stays off, because it would make the unit a cap_rfcmim. One Metal5 sheet joins every bottom plate. TopMetal1 tracks run below, between and above the rows, the even ones for A and the odd ones for B, so every unit reaches a track of its own capacitor with a straight strap. A's tracks join in a spine on the left of the array and B's on the right. A dummy unit has its top plate strapped into the free end of a track, or into a strip beyond the dummy rows, and from there through TopVia1 to the Metal5 sheet. Both of its plates are on BOT, so LVS drops it as shorted.

| port | layer | description |
|---|---|---|
| A | TopMetal1 | top plates of capacitor A, labelled on the left spine |
| B | TopMetal1 | top plates of capacitor B, labelled on the right spine (two capacitors only) |
| BOT | Metal5 | every bottom plate and every dummy, labelled along the bottom edge |

The kit allows a cap_cmim side down to 1.14 um (MIM.a) and an area down to 1.30 um2 (MIM.f). The generator needs more. It places its 0.42 um Vmim cuts 0.36 um inside a top-plate contact that is itself inset in the MIM, so each side must be 1.14 um plus twice that inset. The inset is the generator's own 0.20 um at a spacing of 1.24 um or more. At closer spacing it grows, up to 0.52 um at 0.60 um, so that the plates of neighbouring units stay 1.64 um apart (TM1.b). The generator widens a plate to 1.64 um (TM1.a) where the contact is narrower, which is why a row also needs w + spacing of at least 3.28 um. The smallest unit is therefore 1.54 um by 1.54 um, at a spacing of 1.74 um. The check reports whichever of these limits a unit breaks. Each side must lie on the 0.01 um grid, because the generator draws the unit about its centre and rounds half of each side to the 5 nm grid.

One unit is 1.5 fF/um2 of area plus 0.04 fF/um of perimeter, the CJ and CJSW of the kit's ngspice model (the generator's own cperi of 0.19 fF/um is not used). A 9.08 um unit is 125.1 fF, so four make 0.50 pF. `tests/test_cmim_value.tcl`, run by `make test`, simulates the reference netlist of every sample with cap_typ from cornerCAP.lib, takes each capacitor from an AC run at 1 MHz and requires it to agree with this hand value to 1 %.

The tracks add wiring capacitance from each top plate to BOT. In one row the two capacitors see nearly the same, and `signoff extract signoff/olive_ladder.toml cmim_pair` gives 22.4 fF for A and 20.8 fF for B. With an even number of rows A owns one track more than B, so it carries more (6.9 fF against 3.3 fF in cmim_min). An odd number of rows gives both the same number of tracks.

### Sample cells

The samples are defined in one table per primitive under `layout/samples/`. Their LVS references beside them (`layout/samples/*.spice`) are generated by `layout/netlist.tcl` from the same tables. After you change a sample, run `make refresh` and commit the netlists, because the sign-off compares the committed copies with freshly generated ones.

| cell | contents |
|---|---|
| mp_nmos_split | NMOS pair, 4 fingers each of 2 um by 1 um, split sources, own tie |
| mp_nmos_ring | NMOS pair with a shared source inside a ptap guard ring |
| mp_pmos_ring | PMOS pair in NWell inside an ntap guard ring |
| mp_nmos_min | NMOS pair at the smallest legal size, 0.30 um by 0.45 um |
| mp_pmos_quad | PMOS quad, cross-coupled fingers 2.1 um against 2.0 um |
| mp_pmos_wells | PMOS pair in two source-tied NWells |
| mirror_nmos_1to2 | NMOS mirror 1:2, 2 input and 4 output fingers of 2 um by 2 um, own tie |
| mirror_nmos_min | NMOS mirror at the smallest legal size, 0.30 um by 0.45 um, 1 input and 2 output fingers |
| mirror_nmos_cascode | NMOS cascode mirror 1:1:2 (2, 2 and 4 fingers of 2 um by 2 um, cascodes 1 um long) inside a ptap guard ring |
| mirror_pmos_ring | PMOS mirror 1:1, 2 and 2 fingers of 2 um by 2 um, inside an ntap guard ring |
| mirror_pmos_cascode | PMOS cascode mirror 1:2 (1 and 2 fingers of 1 um by 1 um, cascodes 2 um long), 2 dummies at each end, fed only by its ntap guard ring |
| rs_typ | rppd string of 8 segments of 0.50 um by 10 um, one dummy at each end |
| rs_min | rppd string at the smallest legal size, one segment of 0.50 um by 0.50 um and no dummy |
| rs_wide | rppd string of 3 segments of 2 um by 5 um, two dummies at each end |
| cmim_single | one capacitor of 2 x 3 units of 6 um by 8 um, spacing 1.0 um, no dummy ring |
| cmim_pair | the integrator's array, two 0.50 pF capacitors in one row ABBAABBA of 9.08 um units with a dummy ring |
| cmim_min | two capacitors AB over BA at the smallest legal unit, 1.54 um by 1.54 um at a spacing of 1.74 um, with a dummy ring |

## Building and checking

You need the machine's EDA set-up: Magic, KLayout, ngspice, Netgen, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`. The Makefile sets `PDK=ihp-sg13g2` and copies the kit's `.spiceinit` beside every deck that runs.

| command | what it does |
|---|---|
| `make` | builds every GDS into `build/gds`, every reference netlist into `build/netlist` and the Python environment in `build/venv` |
| `make signoff` | builds, then runs `signoff run signoff/olive_ladder.toml` once and keeps its output in `build/signoff.out` |
| `make check-resistors` | extracts every sample that holds rppd and compares its segment sizes with the reference netlist |
| `make test` | builds, waits for one sign-off run, runs `make check-resistors` and then the project's own tests, and ends with one line `N passed, N failed` |

The two commands `make signoff` and `make test` do all the set-up on a fresh machine. CI runs `.ci/run`, which installs the Debian packages that it calls, runs `make test`, prints `signoff/pending` and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. It runs the kit's KLayout DRC deck, extracts each layout with Magic and matches it with the schematic, extracts parasitics and holds every figure against the specification in `signoff/olive_ladder.limits.toml`. That file is a copy of the locked specification and is never edited here. `make lock` refreshes the copy.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, so the project is not signed off either. No release is cut while `signoff/pending` holds a row.

## Python environment

The design code imports numpy, scipy and sympy, and the tests use pytest. They are pinned in `requirements.txt` and installed once into `build/venv`. CACE will be added when the datasheet is written.

## Repository

| folder | contents |
|---|---|
| layout/primitives | one Tcl file per primitive, and the shared helpers |
| layout | GDS driver, EXTBlock step, netlist writer, resistor check and sample loader |
| layout/samples | sample tables, one per primitive, and the generated LVS references of the sample cells |
| signoff | configuration, the locked specification's copy and the pending list |
| tests | own tests, with `tests/cases` for inputs written here, `tests/fixtures` for files from elsewhere and `tests/faults` for planted test bugs |
| doc | design review table and reports |
