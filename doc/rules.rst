Own layout rules
================

The library runs three layout rules of its own on every GDS that ``make`` builds. The guard-ring rule holds the library's own convention, which the kit's deck does not check. The other two measure two of the kit's rules a second time (LU.b and the space beside a wide line) and report each cell's figure, so that you can see the layout's margin and not only a clean DRC run.

Each rule is one KLayout Python script in ``rules/``, and ``rules/run_rules.py`` runs all three:

.. code-block:: sh

   make rules                                  # every GDS, report in build/rules/report.txt
   $PYTHON_EXE rules/guard_ring.py build/gds/gmc_integrator.gds
   make rules-doc                              # copy the figures table below after a layout change

The layer numbers are read once from the kit's layer properties under ``PDK_ROOT`` (``libs.tech/klayout/tech/sg13g2.lyp`` for ``PDK=ihp-sg13g2``). ``make rules`` exits non-zero on a violation, on a GDS that is missing or unreadable, and on a layer that a rule needs and the layer map does not name. ``make test`` runs it, so CI runs it on every landing.

The report has one line for each cell and rule (one for each metal layer in the spacing rule) with the figure, the limit, the verdict and the place of the worst case, in the cell's own um.

Guard ring
----------

In a cell that the rule checks, every NMOS outside an NWell must lie inside a closed ptap ring, and every PMOS inside a closed ntap ring in its own NWell. A device is the Activ under a gate, and it must lie wholly in the area that the ring encloses. A ring is closed when its tie diffusion, the part of it under Metal1, and the part of that within 0.5 um of a contact each form one loop around the device. A ring may therefore run at most 1.0 um between two contact cuts. An ntap ring counts only where its loop and the device share one NWell.

A failing device is reported with its place and the first of the three stages that is open, and where the gap is 1.0 um long or shorter, with the gap's place. A device enclosed only by a ring of the other tie type is named as such. The figure is the number of devices outside a closed ring of their own type, and the limit is 0.

The rule applies to gmc_integrator and to every sample drawn with a ring. The matched_pair samples of form wells are checked too, because each of their wells carries a closed ntap ring of its own. Every other cell is named in ``rules/guard_ring_skip.txt`` with its reason, and a test holds that table equal to the samples drawn without a ring. A cell that the table does not name and that holds no MOS device fails.

Latch-up LU.b
-------------

Every part of an N+ Activ area outside an NWell must lie within 20 um of a substrate tie. N+ Activ is Activ without pSD or nSD block, and a substrate tie is a P+ Activ area outside an NWell that carries at least one contact cut. The figure is the largest distance from any point of N+ Activ to the nearest tie, and the place is where that point lies.

The distance is found by growing the ties by a polygon of 256 sides inscribed in a circle and halving the radius until the N+ area is just covered, after a coarse pass with 32 sides. Because the polygon reaches a little less far than the circle, the figure can only come out high, by at most 1.5 nm at 20 um plus the 1 nm step. A cell with no N+ Activ outside an NWell passes with no figure. A cell with N+ Activ and no contacted tie fails.

Space beside a wide line
------------------------

A line is wide where it is wider than the class's width, and the rule measures the space from its edges to every other edge of the same layer, facing it over a parallel run longer than the class's run. Notches within one shape count too.

.. list-table::
   :header-rows: 1

   * - layer
     - class
     - line wider than
     - parallel run above
     - space at least
   * - Metal1
     - M1.e
     - 0.30 um
     - 1.0 um
     - 0.22 um
   * - Metal1
     - M1.f
     - 10.0 um
     - 10.0 um
     - 0.60 um
   * - Metal2 to Metal5
     - Mn.e
     - 0.39 um
     - 1.0 um
     - 0.24 um
   * - Metal2 to Metal5
     - Mn.f
     - 10.0 um
     - 10.0 um
     - 0.60 um
   * - TopMetal2
     - TM2.bR
     - 5.0 um
     - 50.0 um
     - 5.0 um

Spaces are measured out to 2 um past each limit. For each layer the report gives the space with the smallest margin over the layer's classes, the class's limit and the place. A layer with no wide line, or with no metal within 2 um past the limit of a wide line, passes with no figure.

Tests
-----

``tests/cases/rules_cases.py`` draws each case as a GDS at test time, on the kit's layers, and ``tests/test_rules.tcl`` runs it in ``make test``. The cases are listed below.

- Guard ring: a closed ring; a gap of one contact pitch (0.34 um) cut through each side in turn, with the gap located inside the cut; the Metal1 strap cut over closed diffusion; two cuts 0.98 um, 1.00 um and 1.02 um apart with none between them; an NMOS in an ntap ring; a PMOS with no ring, in its own ntap ring, and in a ptap ring; a ringed and an unringed NMOS in both drawing orders; a cell with no device; a skipped cell.
- LU.b: N+ whose far end lies 19.9 um and 20.1 um from the tie; a corner case against the hand figure sqrt(14^2 + 13^2) = 19.105 um from the drawn coordinates; violations of 22 um and 21 um in both orders, which must report 22 um at the right place; a tie without a contact; N+ inside an NWell only.
- Wide-metal space: for each class of each layer, a line just wider than the class's width and a neighbour at the limit (passes) and 5 nm below it (fails), a line just narrower, a run just shorter and a run exactly at the class's run, each 5 nm below the limit (each passes); spaces of 0.200 um and 0.210 um on both sides in both orders, which must report 0.200 um; a hand figure of 0.250 um from the drawn coordinates.
- Inputs: a missing GDS, a garbled GDS, the layer map of the made-up kit nokit, a garbled layer map and a layer map without Cont, each failing with a message that names the file or the layer, and a clean case through the same command.

Figures
-------

The table below is written by ``make rules`` into ``build/rules/figures.rst`` from this build's GDS, and ``make rules-doc`` copies it here. A test holds the two equal, so each figure is the one of the last ``make test`` run that passed. The guard-ring column gives the devices outside a closed ring of their own type, the LU.b column the largest distance in um, and each metal column the space in um with the smallest margin. A dash means that the rule found nothing to measure there.

.. include:: rules_figures.rst
