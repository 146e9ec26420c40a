# olive-ladder

olive-ladder is an open library of Magic layout primitives for IHP SG13G2 thick-oxide (3.3 V) analog design, and of the Gm-C blocks built from them. Every cell uses only sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rppd from the kit.

The central block is a fully differential Gm-C integrator after "Design of a low-voltage CMOS Gm-C continuous-time filter" (section 2.1 for the transconductor, figure 2 for the load). It combines a series composite transconductor tuned by V_C, a negative-resistance load with triode common-mode feedback, and 2 x 0.5 pF of cap_cmim. A 138 kHz third-order elliptic lowpass and a Gm-ratio VGA will be built from instances of it.

## What is built so far

Six primitives are drawn and checked by the sign-off on sample cells, and three layout rules of the library's own (`rules/`) run on every layout. The integrator is sized, drawn as a schematic and laid out whole from the primitives by `layout/gmc_integrator.tcl`, and eight benches measure every row of its specification on the extracted layout at the five CI corners. Its LEF abstract is written by Magic from the layout, and a Verilog-A model, fitted to the extracted block, is compiled with OpenVAF. CACE measures every row again on the same extracted netlist and writes the integrator's datasheet, `doc/gmc_integrator_datasheet.md`, which a test holds against the sign-off's figures. The elliptic filter is synthesised, mapped onto eight integrator instances and drawn as a schematic, and four benches measure it at the five CI corners, on its schematic in the sign-off and with the extracted integrator in every instance in `make lpf-extracted` (`doc/elliptic_lpf.rst`). Its layout is a later release. The Gm-ratio VGA is drawn as a schematic of two integrator instances and measured by four benches on its schematic at the five CI corners (`doc/gm_vga.rst`); its layout is a later release too. `signoff/pending` lists every part that is still open, with its reason.

| primitive | file | what it draws |
|---|---|---|
| matched_pair | `layout/primitives/matched_pair.tcl` | two sg13_hv_nmos or sg13_hv_pmos devices A and B in one common-centroid row (ABBA repeated), or a cross-coupled quad, or a PMOS pair in two source-tied wells, with dummy fingers at both ends, shared or split sources and a bulk tie |
| mirror | `layout/primitives/mirror.tcl` | a current mirror of sg13_hv_nmos or sg13_hv_pmos with one diode-connected input and one or more outputs in one common-centroid row, with dummy fingers, a bulk tie, optional cascodes and an optional guard ring |
| guard_ring | `layout/primitives/guard_ring.tcl` | a closed ptap ring around a PWell region, or an ntap ring around an NWell region, with contacts and Metal1 |
| rppd_string | `layout/primitives/rppd_string.tcl` | straight rppd segments side by side, joined in Metal1 into one series string, with dummy segments at both ends and a substrate tie |
| cmim_array | `layout/primitives/cmim_array.tcl` | a rows by columns array of cap_cmim units holding one capacitor, or two interleaved in common centroid, with an optional ring of dummy units |
| moscap_array | `layout/primitives/moscap_array.tcl` | rows of sg13_hv_nmos units used as grounded gate capacitance, with drain, source and bulk on a ptap ring and every gate on one Metal2 bus, in as many rows as LU.b allows |

Each primitive is drawn through the kit's Magic generators and checks its own parameters. The parameters, ports and drawing of each primitive and the sample cells are described in `doc/primitives.rst`.

## Integrator sizing and schematic

The schematic `xschem/gmc_integrator.sch` holds the transconductor, a replica that supplies the common-mode current of the V_C-tuned branch, the NRL quad with its triode common-mode feedback pair, the rppd bias reference and 2 x 0.5 pF of cap_cmim. Its symbol is `xschem/gmc_integrator.sym`. `make` netlists it with xschem into `build/schematic/gmc_integrator.spice`, which the sign-off and the second opinion read.

The sizing code in `sizing/` fits the kit's hv devices at ten corners, solves the design equations of the paper with sympy, and sizes every device group. Its outputs are listed below.

| file | what it holds | made by |
|---|---|---|
| `sizing/device_params.txt` | fitted device parameters at the five CI corners and five crossings | `make device-params` |
| `sizing/gmc_integrator.sizes` | the size table that the schematic and the layout follow | `make sizing` |
| `doc/sizing.rst` | equations, sizes, corner figures, the NRL ratio, and the noise, offset, supply and area budgets | `make sizing` |
| `doc/second_opinion.rst` | ngspice figures of the schematic beside the sizing model, each with its bound | `make second-opinion` |

You change the design in `sizing/design.toml`, run `make sizing`, and then set the schematic's sizes to the new table. A test holds the schematic's devices equal to the table, and the sign-off holds the committed files equal to the ones the build makes.

## Integrator benches

The benches are xschem testbenches `xschem/tb_*.sch`, which `make` netlists into plain ngspice decks in `build/benches`. `signoff/olive_ladder.toml` names each of them, so `signoff run` measures every row of the specification with them, and `signoff sim signoff/olive_ladder.toml BENCH --schematic` prints every figure of one bench. `doc/gmc_integrator.rst` is the integrator's user guide: ports, operation, the layout, the benches with their cost, the own checks, the faults and a table of every row at every corner after extraction, beside the schematic's worst figure, from the last `make test`.

| file | what it does |
|---|---|
| `benches/noise_groups.py` | run by the sign-off after each noise run; sums the device noise by group and refers it to the input |
| `benches/ugf_vs_gm.py` | the own check ugf_vs_gm: f_u of the ac bench against g_m/(2 pi C) from the same run, within 10 % |
| `benches/sim_output.py` | reads the figures that `signoff sim` prints for each run, for the two scripts above and below |
| `benches/rst_tables.py` | writes and reads the reStructuredText list-tables of every generated report |
| `benches/device_voltages.py` | the devvolt bench of `signoff/crossings.toml`: the largest drain-source, gate-source, gate-drain and bulk-source voltage on any MOS device, with the device's name |
| `benches/mc_report.py` | writes `doc/monte_carlo.rst` from the runs of `make mc` and runs one sample again alone |
| `benches/ports.sp` | the ports bench of `signoff/model.toml`: input capacitance, common-mode conductance and large-signal output current, for the model's fit |
| `benches/model_check.py` | the own check check-model: the Verilog-A model against the extracted block |
| `benches/filter_cell.sp` | the filter_cell bench of `signoff/model.toml`: the integrator's g_m, delay, output conductance and capacitances at its own output common mode, for the filter |
| `benches/rc_compare.py` | compares the row figures of two sign-off runs, with and without wire resistance |
| `benches/moscap_check.py` | the own check check-moscap: the gate capacitance of each drawn moscap_array unit from its extraction, against `sizing/moscap.toml` and the oxide |
| `benches/crossings_report.py` | writes `doc/crossings.rst` from the runs of `make crossings` and holds every row miss at a crossing against `signoff/pending` |
| `doc/integrator_figures.py` | writes the figures of the user guide from one `make test` run |
| `benches/datasheet_compare.py` | holds every figure of the CACE datasheet against the same row, corner and V_C of the last sign-off run, each within its own tolerance |
| `benches/lpf_figures.py` | run by the sign-off after each filter bench; the passband edge, ripple, stopband, group-delay spread, tuning and decay figures from the files the deck writes, with the definitions of `sizing/passband.py` |
| `benches/lpf_extracted.py` | the command of the benches of `signoff/lpf.toml`; runs a filter bench with the extracted integrator in every instance |
| `benches/lpf_report.py` | judges the filter's rows on the runs of `make lpf-extracted` and writes their table beside the prediction |
| `benches/vga_figures.py` | run by the sign-off after the VGA's gain and decay benches; the gain over the V_C grid, the bandwidth and the decay figures |
| `benches/vga_report.py` | writes the VGA's figures and gain picture from the runs of `make vga-figures` |

## Building and checking

You need the machine's EDA set-up: Magic, KLayout, ngspice, Netgen, xschem, OpenVAF, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`. The Makefile sets `PDK=ihp-sg13g2` and copies the kit's `.spiceinit` beside every deck that runs.

| command | what it does |
|---|---|
| `make` | compiles the Verilog-A model with OpenVAF into `build/osdi`, builds every GDS into `build/gds`, every reference netlist into `build/netlist`, the integrator and filter netlists into `build/schematic`, the bench decks into `build/benches`, the Python environment in `build/venv`, and the device parameters, sizing and second opinion into `build/sizing` |
| `make device-params`, `make sizing`, `make second-opinion` | remake one of the sizing files and copy it over the committed one |
| `make signoff` | builds, then runs `signoff run signoff/olive_ladder.toml` once and keeps its output in `build/signoff.out` |
| `make pictures` | renders the pictures of `doc/primitives.rst` and `doc/gmc_integrator.rst` from the built GDS |
| `make lef` | writes the integrator's LEF abstract with Magic from its GDS into `build/lef`, as `make` does, and copies it over `lef/gmc_integrator.lef`, after a layout change |
| `make rules` | runs the library's own layout rules (guard ring, LU.b, space beside a wide line) on every GDS, described in `doc/rules.rst`; `make rules-doc` copies their figures into that guide |
| `make check-resistors` | extracts every sample that holds rppd and compares its segment sizes with the reference netlist |
| `make check-moscap` | extracts the moscap_array samples of 10 um units and measures each unit's gate capacitance at 138 kHz in plain ngspice at tt, ss_hot and ff_cold, against `sizing/moscap.toml` and at tt against the oxide by hand |
| `make check-ugf` | runs the ac bench through `signoff sim` at every CI corner and compares f_u with g_m/(2 pi C) |
| `make doc-figures` | writes the figures of `doc/gmc_integrator.rst` again from a fresh sign-off run, after a design change |
| `make mc` | runs 500 fixed-seed mismatch samples of the gout, offset, ac, ac_nulled and tune benches at tt on the extracted layout and writes `doc/monte_carlo.rst` with its two histograms; it fails when g_out's mean less 3 sigma is not positive, or on a nulled DC gain below 30 dB that `signoff/pending` does not list. Outside CI, 43 minutes on 2 cores of a shared machine in the run of 2026-12-24 |
| `make check-model` | runs the ac, tune, thd and supply decks with the Verilog-A model in place of the block at the fitted V_C at tt, ss_hot and ff_cold, at V_C = 1.6 V and 2.0 V at tt and at sf and fs, and holds each figure against the extracted block in the last sign-off run and in `make model-points`; part of `make test` |
| `make model-fit` | fits the model's parameters to the extracted block again and writes `models/gmc_integrator.lib`; outside CI, after `make test` |
| `make filter-cell` | measures the extracted integrator at its own output common mode at every CI corner and V_C, as the filter's instances see it, and writes `sizing/filter_cell.toml` |
| `make sfg` | maps the elliptic ladder of `sizing/ladder.py` onto eight integrator instances and writes `sizing/elliptic_lpf.tables` and the tables of `doc/elliptic_lpf.rst` |
| `make moscap`, `make tuning-study`, `make tuning-check` | the tuning study of the filter's rows cutoff_low and cutoff_high (`doc/filter_tuning.rst`): the sg13_hv_nmos gate capacitance over its channel bias at every CI corner (`sizing/moscap.toml`), the predicted attempts, and the transistor-level runs of the most promising one; outside CI, `make tuning-check` about 14 minutes on 2 cores, and `make tuning-doc` copies the tables and runs over the committed ones |
| `make gate-check` | the filter with every grounded node on sg13_hv_nmos units in inversion (`sizing/sfg.py --nodes gate`, attempt 5 of `doc/filter_tuning.rst`): fits and draws it, runs lpf_ac, lpf_tune and lpf_decay with the extracted integrator and lpf_thd on its schematic at every CI corner, and judges it against the committed design's criteria (`sizing/gate_check.py`); outside CI, and `make gate-doc` copies its tables, printed runs and table over the committed ones |
| `make nrl-study` | the NRL study (`doc/nrl_study.rst`): writes each design of `sizing/nrl_study.toml` as a variant of the integrator's schematic netlist, runs the integrator's benches on it through `signoff sim` with the bench `benches/nrl_parts.sp`, and writes the study's tables; outside CI, about 4 minutes on 6 cores, and `make nrl-study-doc` copies the printed runs into `sizing/nrl_runs` and the tables over the committed ones |
| `make vga-figures` | runs the VGA's four benches at every CI corner on its schematic and writes the figures and the gain picture of `doc/gm_vga.rst`; part of `make test`, and `make vga-doc` copies them over the committed ones |
| `make check-lpf-decay`, `make check-vga-decay` | run the seeded decay bench of the filter or the VGA on its schematic at tt in plain ngspice, and fail when a node grows; part of `make test` |
| `make lpf-thd`, `make lpf-mc` | run the filter's THD bench at every CI corner and three V_C on its schematic, and 40 mismatch samples of lpf_ac with the extracted integrator, and write `doc/elliptic_lpf_thd.rst` and `doc/elliptic_lpf_mc.rst`; outside CI (`make lpf-thd-tt` runs the THD at tt in `make test`) |
| `make lpf-extracted` | runs the filter's four benches at every CI corner with the extracted integrator in each instance (`signoff/lpf.toml`), judges the filter's rows there and writes the figures of `doc/elliptic_lpf.rst`; part of `make test`, and `make lpf-doc` copies the figures over the committed ones |
| `make rc-compare` | runs the rows once more with wire resistance in the integrator's extraction (`parasitics = "rc"`) and writes every figure that moves by more than 1 % into `doc/rc_figures.rst`; outside CI |
| `make crossings` | runs the integrator's gout, ac, tune, thd, supply, noise, startup and device-voltage benches and the filter's lpf_ac and lpf_supply benches once at every corner of `signoff/crossings.toml` (the CI corners and seven crossings of process, passives, supply and temperature) and writes `doc/crossings.rst`; outside CI |
| `make datasheet` | runs CACE (`cace/gmc_integrator.yaml`) on the sign-off's extraction of the integrator at the five CI corners and writes `doc/gmc_integrator_datasheet.md` and its four plots in `doc/pictures`; outside CI, about 9 minutes on 2 cores (the datasheet gives the last run's time) |
| `make datasheet-compare` | compares the committed datasheet with the last sign-off run, as `tests/python/test_datasheet_compare.py` does in `make test` |
| `make cace-templates` | writes the CACE templates from the xschem testbenches into `build/cace/templates` (`cace/templates.py`); `make cace-templates-update` copies them over `cace/templates` after you change a testbench, and a test holds the committed ones equal to a fresh run |
| `make test` | builds, waits for one sign-off run, runs `make rules`, `make check-resistors`, `make check-moscap`, `make check-ugf`, the guide's figures, `make check-model`, the two decay checks, `make vga-figures` and `make lpf-extracted`, then the project's own tests, and ends with one line `N passed, N failed` |

A test that fails and is listed in `tests/misses.txt` with its reason is printed as a miss and does not fail `make test`; a listed test that passes does. The two commands `make signoff` and `make test` do all the set-up on a fresh machine. CI runs `.ci/run`, which installs the Debian packages that it calls, runs `make test`, prints `signoff/pending` and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine. It runs the kit's KLayout DRC deck, extracts each layout with Magic and matches it with the schematic, extracts parasitics and holds every figure against the specification in `signoff/olive_ladder.limits.toml`. That file is a copy of the locked specification and is never edited here. `make lock` refreshes the copy.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, so the project is not signed off either. No release is cut while `signoff/pending` holds a row.

## Python environment

The sizing code imports numpy, scipy and sympy, the Monte Carlo report draws its histograms with matplotlib, and the tests use pytest. They are pinned in `requirements.txt` and installed once into `build/venv`. The Python tests in `tests/python` run through `tests/test_python.tcl`, so `make test` reports them with the rest. CACE 2.13.0 (PyPI package `cace`) writes the datasheet, and its dependencies are pinned beside it. Every one of them is served at the version that CACE resolves, except that Pygments stays at 2.21.0, where CACE would take 2.21.1, because rich, the only package that needs it, accepts both.

## Repository

| folder | contents |
|---|---|
| layout/primitives | one Tcl file per primitive, and the shared helpers |
| layout | the integrator's generator, GDS driver, LEF driver, EXTBlock step, netlist writer, resistor check and sample loader |
| layout/samples | sample tables, one per primitive, and the generated LVS references of the sample cells |
| lef | the integrator's LEF abstract, written by `make lef` and held equal to the build's by the sign-off |
| models | the integrator's Verilog-A model, its fit script and the fitted parameters |
| sizing | device extraction, design equations, sizing model and second opinion, the NRL study, the elliptic ladder, its signal-flow graph, the filter's tables and their reader (`sizing/lpf_tables.py`), the filter's tuning study with the gate-capacitance design's runs (`sizing/gate_runs`), with their inputs and outputs |
| xschem | the schematics, symbols and testbenches of the integrator, the filter and the VGA, the filter schematic's writer, the netlisting script and xschem set-up |
| rules | the own layout rules in KLayout Python, their driver and the guard-ring skip table |
| cace | the CACE source of the integrator's datasheet, its testbench templates (generated from the xschem testbenches by `cace/templates.py`, with the conditions taken from CACE) and their generator, the corner sections, the offset sigma script and the datasheet writer |
| benches | the noise bench's post script, the device-voltage bench, the ugf_vs_gm check, the Monte Carlo and crossings reports, and the reader of `signoff sim` output |
| signoff | configuration, the configurations of the crossings, the model's runs and the filter's runs on the extracted integrator, the locked specification's copy and the pending list |
| tests | own tests, with `tests/cases` for inputs written here, `tests/fixtures` for files from elsewhere and `tests/faults` for planted test bugs |
| doc | primitives guide with its pictures and their renderer, the integrator's user guide with its figures and their generator, the own layout rules' guide with its figures, sizing and second-opinion reports, Monte Carlo and corner-crossing reports, design review table |
