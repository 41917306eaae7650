# puddle-tune

puddle-tune is a Python library of matched layout primitives for the IHP SG13G2 PDK at 1.2 V, and of the blocks built from them. The first block is a 10 MHz fully differential Gm-C filter. A replica (master) integrator, locked to fclk/N, tunes the filter's transconductors, and the block has its own offset cancellation and bias. The tuning only works if master and slave match and the offset is cancelled, so every primitive exists to make matching good and checkable.

The filter and its tuning follow EE247 Lecture 6, Filters: continuous-time filters and frequency tuning, in the sections "Terminated Gm-C Integrator", "Master-Slave Frequency Tuning, 3-Reference Integrator Locked to Reference Frequency" and "Gm-Cell Offset Induced Error Solution".

## Built today

The primitives exist, each signed off with its testbench: the common-centroid differential pair, the ratioed current mirror with its ptap or ntap guard ring, the rppd resistor string, the MIM unit array with a full or half-width dummy ring, and the capacitors that set no ratio (a plain MIM capacitor, a cross-coupled MIM pair and a MOS gate capacitor, none with dummies). Every primitive also passes the layout check and the kit's KLayout LVS. The sizing code turns the specification into the sizes of the Gm cell, the capacitors and the loop from the kit's own gm/Id tables. The folded-cascode Gm cell with its CMFB is built from the primitives at those sizes, as gm_cell with one input pair and gm_cell_x3 with the three pairs of integrator 1 in one stack, and signed off in DRC, LVS and extraction, with its benches on the extracted cell. The Gm-C integrator and the terminated second-order filter are built from the Gm cell's blocks with their MIM Cintg, MOS common-mode loads and lead devices, signed off the same way, and simulated extracted at every corner (doc/gmc_filter.md). Everything else is listed on signoff/pending, and the design review findings with their status are in doc/design_review.rst.

| part | what it is | area (um2) | drc, lvs, pex | rows |
| --- | --- | --- | --- | --- |
| cc_pair_master | 2 units of 0.6 um by 1 um a side, one ABBA row | 101.71 | pass | pair_offset_master, pair_sigma_master |
| cc_pair_slave | 4 units a side, two complementary rows | 197.52 | pass | pair_offset_slave, pair_sigma_slave |
| cc_pair_x4 | 8 units a side, two complementary rows | 298.58 | pass | pair_offset_x4, pair_sigma_x4 |
| mirror_tail | NMOS mirror 1:2:2, units of 4 um by 2 um, ptap ring | 252.22 | pass | mirror_error_tail, mirror_sigma_tail_1, mirror_sigma_tail_2 |
| mirror_load | PMOS mirror 1:4:4, units of 4 um by 2 um, ntap ring | 471.83 | pass | mirror_error_load, mirror_sigma_load_1, mirror_sigma_load_2 |
| mirror_tails | NMOS mirror 2:4:8, reference, master tail and slave tail, units of 3.64 um by 4 um, ptap ring | 885.89 | pass | mirror_sigma_tails_sizing |
| rstring16 | 16 rppd units of 1 um by 4 um in one row, every tap brought out | 240.49 | pass | string_worst_tap, string_sigma_middle, string_sigma_vref |
| cap_c1_cintg | MIM array, C1 of 22 and Cintg of 7 units of 10 um, dummy ring, ptap ring | 11,887 | pass | cap_ratio_c1_cintg, cap_sigma_c1_cintg |
| cap_c3 | MIM array, C3a and C3b of 2 units each, cross-coupled | 3,809 | pass | cap_ratio_c3, cap_sigma_c3 |
| cap_c1_cintg_half | as cap_c1_cintg, with a ring of half-width dummy units | 9,793 | pass | cap_ratio_c1_cintg_half, cap_sigma_c1_cintg_half |
| mim_c2 | C2, one cap_cmim of 606.4 fF, ptap ring, no dummies | 580 | pass | mim_value_c2 |
| mim_lf | loop filter, one cap_cmim of 151.6 fF | 197 | pass | mim_value_lf |
| mim_c3 | C3a and C3b of 303.2 fF, each two 10 um units, cross-coupled in a 2 by 2 square, no dummies | 667 | pass | mim_value_c3a, mim_value_c3b, mim_ratio_c3, cap_sigma_mim_c3 |
| mos_cap_cm | common-mode load, sg13_lv_nmos gate of 303.2 fF at vcm, 2 fingers of 6.6 um by 2 um | 70.4 | pass | mos_cap_value |
| gm_cell | folded-cascode Gm cell with CMFB, one input pair of 2 units a side, 12 primitives beside one routing channel | 4,573 | pass | gm_cell_gain, gm_cell_gm, gm_cell_margin, gm_cell_saturated, gm_cell_lag, cmfb_pm, cmfb_gain, cmfb_offset, cmfb_start, cmfb_start_final |
| gm_cell_x3 | as gm_cell with the three input pairs of integrator 1, 4, 4 and 2 units a side, in one stack | 17,463 | pass | gm_cell_x3_gain, gm_cell_x3_lag, cmfb_x3_offset, cmfb_x3_pm, cmfb_x3_gain |
| gmc_integrator | the slave's Gm cell, one pair of 4 units a side, driving Cintg of two anti-parallel halves of 2 MIM units behind lead devices, with two MOS common-mode loads | 12,056 | pass | gmc_integrator_unity, gmc_integrator_lag |
| gmc_filter | the terminated two-integrator loop, integrator 1 the shared stack of Gm1, Gm4 and M3 and integrator 2 the integrator above | 57,439 | pass | gmc_filter_f0, gmc_filter_q, gmc_filter_tail, gmc_filter_deviation, gmc_filter_hd3 |

A pair unit is one 0.6 um finger. The plan's 1.2 um by 1 um device is two units, so the master pair has one plan device a side, the slave pair two and cc_pair_x4 four. The mirror units and counts are first choices for the tail tree and the loads. The sizing code now chooses 2 um pair units and the tail and stack sizes (sizing/sizes.toml), and the pair and the first two mirrors are not redrawn at those sizes.

mirror_tails, mim_c2, mim_lf, mim_c3 and mos_cap_cm are drawn at the sizing's values instead, and tests/test_mirror_tails.py, tests/test_mim.py and tests/test_mos_cap.py hold them there. The master tail of 14.55 um by 4 um is four units of 3.64 um, the slave tail eight and the reference two. mos_cap_cm is sized at the sizing's vcm of 0.593 V.

| bench | what it runs | rows |
| --- | --- | --- |
| benches/pair.sp | DC sweep of the three extracted pairs, then puddle.measure.pair_ratio | the six pair rows |
| benches/mirror.sp | gate sweep of the three extracted mirrors with every drain at its planned Vds, then puddle.measure.mirror_ratio | the seven mirror rows |
| benches/string.sp | operating point of the extracted string at 10 uA, then puddle.measure.string_ratio | the three string rows |
| benches/cap.sp | AC at 1 MHz of the three extracted arrays, each capacitor and each plate driven on its own, then puddle.measure.cap_ratio | the three cap_ratio rows |
| benches/cap_sigma.sp | AC at 1 MHz of the arrays and the MIM pair, both capacitors of a ratio from one instance in two runs, then puddle.measure.cap_sigma | the four cap_sigma rows |
| benches/mim.sp | AC at 1 MHz of the plain and pair cells beside a bare kit cap_cmim of each drawn size, then puddle.measure.mim_value | the five mim rows |
| benches/mos_cap.sp | capacitance of the extracted MOS capacitor against gate voltage from 0 to 1.2 V, then puddle.measure.mos_cap_cv | mos_cap_value |
| benches/gm_cell.sp, gm_phase.sp, cmfb.sp, cmfb_start.sp | the extracted Gm cell at 0.4, 1 and 2.5 times the nominal tail: gain, gm, folding-node pole, saturation over the tail range, lag at f0 with and without the lead, CMFB loop by a probe, start-up (doc/gm_cell.md) | the gm_cell and cmfb rows |
| benches/gm_cell_x3.sp, cmfb_x3.sp | the extracted shared stack at 0.4, 1 and 2.5 times the tail: node gain, termination, lag, common mode, CMFB loop | the gm_cell_x3 and cmfb_x3 rows |
| benches/gmc_integrator.sp | the extracted integrator at 0.4, 1 and 2.5 times the tail: unity-gain frequency against gm1/(2 Cintg), phase at f0 | the gmc_integrator rows |
| benches/gmc_filter.sp | the extracted filter at the tail scale its deck searches for 10 MHz: f0, Q and the response against the ideal biquad, the gm of each pair, HD3 at f0/3 (doc/gmc_filter.md) | the gmc_filter rows |

The mirror bench holds the reference drain at the outputs' Vds (0.2 V for the tail mirror, 0.25 V source to drain for the load mirror), as the low-voltage cascode of the bias block will. The tails run at the sizing's master tail current of 5.43 uA and at its tail node of 0.30 V at tt_27. A diode-connected reference would sit at its Vgs and read the devices' output conductance instead of the layout. The bench prints that conductance as the output current's change per 10 mV of its Vds.

All rows are project rows in signoff/puddle.toml, with their limits there. The twenty-nine rows of the primitives are met. Of the fifteen rows of the Gm cells eight are met, and gm_cell_lag, gm_cell_x3_lag, gm_cell_margin, gm_cell_saturated, cmfb_offset, cmfb_x3_offset and cmfb_start_final are on signoff/pending with their figures. doc/gm_cell.md gives the Gm cell's design, limits, results and misses. Of the seven rows of the integrator and the filter, gmc_integrator_unity, gmc_filter_f0, gmc_filter_q and gmc_filter_deviation are met, gmc_integrator_lag and gmc_filter_tail are on signoff/pending, and the stretch row gmc_filter_hd3 is printed at -35.3 to -23.5 dB. doc/gmc_filter.md gives theirs.

| row | figure | result |
| --- | --- | --- |
| pair_offset_master | systematic input offset, nominal, five locked corners | 0.77 to 0.92 uV |
| pair_offset_slave | same | 5.7 to 7.2 uV |
| pair_offset_x4 | same | 6.6 to 9.7 uV |
| pair_sigma_master | sigma of offset over the kit-derived sigma of 5.21 mV, 40 samples at tt_27 | 1.11 |
| pair_sigma_slave | same, over 3.68 mV | 0.79 |
| pair_sigma_x4 | same, over 2.60 mV | 0.95 |
| mirror_error_tail | worst output's ratio error against the unit counts, nominal, five locked corners | -0.0037 to -0.0055% |
| mirror_error_load | same | -0.0048 to -0.0064% |
| mirror_sigma_tail_1, _2 | sigma of each output's ratio error over the kit-derived sigma of 2.28%, 40 samples at tt_27 | 0.95, 1.10 |
| mirror_sigma_load_1, _2 | same, over 0.92% | 0.88, 0.93 |
| mirror_sigma_tails_sizing | sigma of the slave tail's current over the master's, against 2, over the sizing's predicted 1.02%, 40 samples at tt_27 | 0.94 |
| string_worst_tap | largest tap ratio error e_k, nominal, five locked corners | -2.2e-5 to -2.7e-5% |
| string_sigma_middle | sigma of e_8 over the kit-derived sigma of 0.218%, 40 samples at tt_27 | 0.94 |
| string_sigma_vref | sigma of the error of V9 - V7 over the kit-derived sigma of 0.576%, same samples | 0.87 |
| cap_ratio_c1_cintg | C1/Cintg against 22/7, nominal, five locked corners | +0.062 to +0.076% |
| cap_ratio_c3 | C3a/C3b against 1, same | +0.011 to +0.013% |
| cap_ratio_c1_cintg_half | C1/Cintg of the half-ring array against 22/7, same | +0.062 to +0.076% |
| cap_sigma_c1_cintg, _c1_cintg_half | sigma of the C1/Cintg error over the kit-derived sigma of 0.0434%, 40 samples at tt_27 | 0.97, 1.09 |
| cap_sigma_c3, _mim_c3 | same for C3a/C3b of the array and of the pair, over 0.100% | 0.96, 0.92 |
| mim_value_c2, _lf | extracted capacitance over a bare kit cap_cmim of the drawn size, nominal, five locked corners | 1.0025 to 1.0030, 1.0049 to 1.0060 |
| mim_value_c3a, _c3b | same, over two bare units | 1.0055 to 1.0067 |
| mim_ratio_c3 | C3a/C3b of mim_c3 against 1, same | 0 to the last printed digit |
| mos_cap_value | capacitance at vcm over the 303.2 fF asked, same | 0.963 to 1.084 |

| mirror figure, printed | tt_27 | ss_125 | ff_m40 |
| --- | --- | --- | --- |
| gm/Id of a tail unit at 5 uA | 13.4 | 9.8 | 16.8 |
| tail output change per 10 mV of Vds | 0.56% | 0.77% | 0.60% |
| gm/Id of a load unit at 2.5 uA | 10.3 | 8.4 | 12.0 |
| load output change per 10 mV of Vsd | 0.19% | 0.28% | 0.18% |

Figures in these tables come from signoff run signoff/puddle.toml, signoff 1.6c, on the commit that adds the mirror and the string, for the arrays on the commit that adds them, for the half ring, the capacitors without dummies and the cap_sigma rows on the commit that adds their last rows, for mirror_tails, mim_c2, mim_lf and mos_cap_cm at the sizing's values from signoff run signoff/puddle.toml on the commit that resizes them, and for mim_c3 from the run on the commit that sets its plates 0.6 um apart. The gm_cell rows come from signoff run signoff/puddle.toml on the commit that adds the Gm cell, and the gm_cell_x3 and cmfb_x3 rows from the commit that sets the benches' nodesets. The gmc_integrator and gmc_filter rows come from signoff run signoff/puddle.toml on the commit that adds the filter's HD3. The same runs give the same pair, mirror and string figures. The kit-derived sigma of a pair and of a mirror output comes from puddle/mismatch.py, and that of the string from puddle/rppd_model.py. Both read the kit's mismatch coefficients. `make plots` draws doc/mirror.png, doc/string.png, doc/cap.png, doc/cap_sigma.png, doc/mim.png, doc/mos_cap.png, doc/gm_cell.png and doc/gmc_filter.png from the last sign-off's runs. doc/cap_array.md gives the capacitors' plate parasitics, their coupling, their area a unit, the MOS capacitor's C-V curve and their limits.

### Planted faults

Each is a patch in tests/faults that signoff's faults check applies to a copy of the project.

| fault | what it plants | caught by |
| --- | --- | --- |
| dummy_removed | the right end dummy of each pair's first row left out | the layout check |
| mim_spacing_cut | one MIM unit of each array 1.5 um nearer its neighbour | DRC of cap_c3 |
| m3_doubled | M3 of the filter at 4 units a side on its tail of 4 | gmc_filter_q, the filter's own q row, until the tuned bench exists |

### Sizing

| part | what it is | made by |
| --- | --- | --- |
| sizing/gmid | gm/Id, Id/W, gm/gds, Vdsat, Cgg and Cdd of sg13_lv_nmos and sg13_lv_pmos at L 0.5, 1, 2, 4 and 8 um, five locked corners, one gzip-compressed CSV file a device and corner | `make tables` (puddle.sizing.gmid) |
| doc/sizing.md, sizing/sizes.toml, sizing/predictions.csv, doc/sizing.png | chosen sizes and the predictions at every corner, with every f0 term | `make sizing` (puddle.sizing, whose top is puddle.sizing.sizer) from sizing/inputs.toml |

The cells of the filter read their sizes from sizing/sizes.toml. The sizing searches Cintg, N, the tail's length and gm/Id, the stack groups' lengths and whether integrator 1's pairs share one stack, and draws every part with the project's generators to count the area. sizing/attempts.md records the grids tried before. From doc/sizing.md as `make sizing` wrote it at the commit that adds the drawn count:

| figure | result | limit |
| --- | --- | --- |
| Cintg, C1, N | 4 units, 7.5 units, 2 | |
| unit pair device, tail | W 2 um, L 1 um; L 4 um at gm/Id 10 at ss_125 | |
| vcm, vref | 0.593 V, 20 mV | |
| worst f0 error with the 3-sigma terms | 2.5 to 3.98% | 4%, 1% of the 5% row kept for extraction |
| master-to-slave matching in f0, 3 sigma | 1.22 to 3.04% | in the f0 error |
| Q, 3-sigma range with the folding-node poles and the lead | 1.937 to 2.058 | 1.8 to 2.2 |
| lag of an integrator at f0 | -0.21 to +0.11 degrees | 0.5 degrees |
| Q with M3 doubled in width | 1.637 to 1.742 | outside 1.8 to 2.2 |
| master offset after cancellation, 3 sigma | 0.13 to 0.18 mV | 1 mV |
| DC gain of integrator 1's node, a lower bound | 115 to 293 | 100 |
| least saturation margin | 66 mV | 50 mV |
| loop phase margin, lock time | 66 to 79 degrees, 2.8 to 9.2 us | 45 degrees, 50 us |
| supply current in lock, tails at 2.5 times | 0.25 to 0.36 mA, 0.44 mA | 1.5 mA |
| area before routing, drawn and budgeted | 28,311 um2 | 30,000 um2 |

Each kind of prediction is held against a second figure: in tests/test_sizing.py gm/Id against the extracted pair bench, the offset sigma against its 40 samples, f0 against gm1/(2 Cintg), Q against the unit ratios and, with a pole, against the lecture's Q/(1 - 2 Q dphi), the lag against the arctangent, the error amplifier's term against vtune/(A vref), C1 with its part unit against the kit's terms, the tails' count against the built mirror_tails and the lock time against a numpy loop; in tests/test_sizing_checks.py the folding-node pole against an AC run of one side of the stack (253 against 259 MHz at tt_27) and the compression against a DC sweep on a kit tail (1.858 against 1.899% at ff_m40); and the tail matching by the row mirror_sigma_tails_sizing.

## Set-up

The kit must be at $PDK_ROOT/ihp-sg13g2. The Makefile makes the venvs with the python3 on PATH, or with the interpreter PYTHON3 names. Netlists are written by Hdl21 or by Jinja2, and make prints which it used.

| netlists | venv | Python |
| --- | --- | --- |
| Hdl21 | .venv-hdl21, from requirements-hdl21.txt | 3.11 or 3.12, since hdl21 and ihp-hdl21 7.0.0 do not install on 3.13 |
| Jinja2 | .venv, from requirements.txt | 3.11 or later |

We have run both paths on Python 3.11.7 and the Jinja2 path on Debian's Python 3.13.5.

```
make signoff
make test
make venv PYTHON3=/usr/bin/python3
make test NETLISTER=jinja2
```

- NETLISTER=auto, the default, tries to make .venv-hdl21 and uses Jinja2 when that fails. pip's output is kept in build/hdl21-venv.log, and make does not try the same PYTHON3 again until the log is removed or requirements-hdl21.txt changes.
- NETLISTER=hdl21 fails when the Hdl21 venv can't be made, and NETLISTER=jinja2 uses Jinja2 even where Hdl21 installs. The path used is kept in build/netlister, and every netlist is rebuilt when it changes. make also takes NETLISTER from the environment, so `NETLISTER=jinja2 .ci/run` runs CI on the Jinja2 path.

- `make signoff` builds every layout and netlist from source into build/ and runs `signoff run signoff/puddle.toml`.
- `make test` builds, then runs every test, those that run ngspice too.
- `make test-quick` builds, then runs every test but those marked ngspice.
- `make klvs` runs the kit's KLayout LVS deck in deep mode on every cell, and `make layout-check` checks guard rings (closed, under their implant, at the width of the intent), dummies, unit pitch and centroids against cells/NAME.intent (doc/layout_check.md). CI runs both and fails when either fails.
- `make plots` draws the bench plots in doc/ from the runs of the last sign-off.
- `make tables` rebuilds the gm/Id tables. They are written with a zero gzip time stamp, no file name and a fixed compression level, so two runs give the same bytes, and `zcat` shows one as text. `make sizing` rewrites doc/sizing.md, sizing/sizes.toml and sizing/predictions.csv, draws doc/sizing.png and writes the log of every pair sweep it runs into tests/cases/sizing. All are committed. The tests rerun the sizing on those logs instead of ngspice, and fail when a sweep has no log or the run differs from the three text files. The search runs one worker process a core, each with its own run folder under build/sizing.
- CI runs `.ci/run`, which makes the venvs, builds, runs the tests and sign-off, and prints signoff/pending, the time of each stage, the netlist path and its own run time. doc/ci_timing.md gives the stage and bench times on 2 and 8 cores.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on signoff/pending, which lists the open work.

signoff's DRC passes MIM bottom plates closer than the kit's Metal5 space beside a line wider than 10 um (Mn.f), so tests/test_mim.py holds that space on Metal5 in every cell.

## Tools

- Python, with the venvs .venv and .venv-hdl21 made by the Makefile from requirements.txt and requirements-hdl21.txt, at the versions in Set-up
- KLayout's pip module (klayout) in .venv, which draws the layouts from the kit's SG13_dev PCells
- numpy, scipy and python-control in .venv, for the gm/Id tables and the tuning loop's z-domain model
- Hdl21 and ihp-hdl21 in .venv-hdl21
- Jinja2 in .venv, for the netlists where Hdl21 can't be installed
- ngspice
- the klayout executable, which the kit's KLayout LVS deck runs in batch mode
- Magic and Netgen, which signoff uses for extraction and LVS
- the IHP SG13G2 PDK (ihp-sg13g2) under $PDK_ROOT
- `signoff`

## Netlists

Both netlisters write one flat .SUBCKT a cell from the ports and device records of puddle.schematic, which takes them from the generator's ports(table) and netlist_devices(table) on cells/NAME.toml. The layout reads the same file, so a size is written once.

- puddle.netlist builds an Hdl21 module and compiles it with ihp-hdl21 7.0.0. An Nmos or Pmos needs `family=CORE` to resolve to sg13_lv_nmos or sg13_lv_pmos, an rppd is an Hdl21 ThreeTerminalResistor with model rppd, and a cap_cmim an Hdl21 PhysicalCapacitor with model cap_cmim.
- puddle.netlist_jinja writes the same subcircuit for plain ngspice from a Jinja2 template, with the kit's devices as X instances and w, l, ng and m as Hdl21 writes them.
- For the kit's KLayout LVS deck, puddle.klvs turns either netlist into CDL, with the kit's devices as M, R and C elements.

tests/cases/hdl21 holds Hdl21's netlist of every cell, written by `make hdl21-cases` and committed, so that the Jinja2 path is held to Hdl21's where Hdl21 can't be installed. puddle.circuit reads a netlist into its name, its ports in order and its devices sorted by model, w, l, ng, m and nets, and refuses anything else in it. tests/test_netlist_paths.py compares these, not the text, for every cell: the Jinja2 netlist and the netlist make built against the case, and the case against a fresh Hdl21 netlist where .venv-hdl21 is made. Without .venv-hdl21 that last test is skipped with its reason.

## Repository layout

| path | holds |
| --- | --- |
| puddle/ | kit access, parameters, device records, the cell records both netlisters share, drawing, mismatch, rppd model, read-back, layout check, KLayout LVS runner, the netlist reader that compares the two netlisters, and the layout, Hdl21 and Jinja2 netlist commands; the generators in puddle/primitives (transistor unit, guard ring, placement of centroid patterns, pair, mirror, cascode pair, string, MIM array, plain MIM and MIM pair, MOS capacitor); the Gm cell's, the integrator's and the filter's netlists and layouts in puddle/blocks; the benches' post steps in puddle/measure; and the sizing code in puddle/sizing (the top sizer with its worker processes, specification, design, operating_point, biquad with the f0 and Q terms from the characteristic polynomial, matching, tuning with the loop's corners, search over the candidates, limits, area and parts that draw each part to count it, gmid for the gm/Id tables, stack, pair_sweep, checks with the AC and DC second simulations, loop and report) |
| sizing/ | inputs.toml with the plan's choices, attempts.md with the grids tried before, the gm/Id tables in gmid/ (.csv.gz) and the generated sizes.toml and predictions.csv |
| cells/ | one parameter file and one matching-intent file a cell |
| benches/ | ngspice testbenches that signoff runs, the plot scripts of the mirror, string, cap, cap_sigma, mim, MOS capacitor, Gm cell, filter and sizing figures, replay.sh, which reruns the decks on the runs of an earlier sign-off, and rework_figures.py, which compares the two |
| signoff/ | puddle.toml, the locked puddle.limits.toml, and pending with the open work |
| tests/ | pytest, with cases/ (Hdl21's netlists in cases/hdl21, the sizing's pair sweeps in cases/sizing), fixtures/ and faults/ (the patches of the planted faults) |
| doc/ | design_review.rst, layout_check.md, cap_array.md, sizing.md, gm_cell.md, gmc_filter.md, ci_timing.md, mirror.png, string.png, cap.png, cap_sigma.png, mim.png, mos_cap.png, gm_cell.png, gmc_filter.png, sizing.png |
| .ci/run | the CI script |

build/ is generated and not committed.

## How the pair is drawn

- Each unit is one finger of the kit's nmos PCell.
- Two units a side are placed as one ABBA row.
- An even count of four or more units a side is placed as two complementary rows (ABBA over BAAB), mirrored about a band of Metal2 rails between them. Metal3 straps at both sides join the rows.
- A dummy unit is placed at each row end, with gate, source and drain tied to b.
- A closed ptap guard ring, labelled b, surrounds the pair.
- The ports da, db, ga, gb, s and b are labelled on metal in the top cell.

## How the mirror is drawn

- Each unit is one finger of the kit's nmos or pmos PCell, all of one width and length.
- cells/NAME.toml gives the device, the unit size and the unit counts, the reference's first, as in units = [1, 2, 2].
- The units stand in one row. The left half spreads every group evenly, the right half is its mirror image, and a group with an odd count takes the middle. Every group's centroid is then the row's middle.
- At most one count may be odd, so 1:1 can't be centred and is refused. Draw it as 2:2.
- A dummy unit is placed at each row end, with gate, source and drain tied to b.
- Source and drains run down in Metal1 to a band of Metal2 rails below the row. A Metal2 bar above the row joins the gates.
- A closed ptap ring surrounds an NMOS mirror, and a closed ntap ring in one NWell surrounds a PMOS mirror. The ring is labelled b.

| port | net |
| --- | --- |
| dr | the reference's drain, not tied to g in the cell |
| d1 to dK | the outputs' drains, in the order of units |
| g | every gate but the dummies' |
| s | every source but the dummies' |
| b | the guard ring and the dummies, the substrate or the NWell |

## How the string is drawn

- Each unit is one straight segment of the kit's rppd PCell (b = 0), all of one width and length.
- The units stand in one row at one pitch, with a dummy at each end whose two terminals are tied to b.
  Bodies are apart by SalBlock's space plus its overlap of both bodies, so no two SalBlocks merge.
- Metal1 bridges join the units alternately at the top and the bottom. Tap k sits in the middle of the bridge between unit k - 1 and unit k, at the top for odd k.
  The ends t0 and tN get half a bridge each, so every unit sees the same two half bridges.
- The top cell carries its own EXTBlock over each segment, because Magic drops it when it writes an rppd.
- A closed ptap guard ring, labelled b, surrounds the string.

| port | net |
| --- | --- |
| t0 | bottom end of the string |
| t1 to tN-1 | taps between units, those listed in taps (all when taps is left out) |
| tN | top end of the string |
| b | substrate, the ptap ring and both dummies |

cells/NAME.toml gives unit_w_um, unit_l_um, units and an optional list taps. A unit under the kit's rppd_minW or rppd_minL, off the kit's 5 nm grid, with bends, a tap outside 0 to N, or a ring whose tap can't reach the middle of the string (LU.b) is refused before anything is written.

We keep the unit at 1 um by 4 um. It is about 1.1 kOhm, so 10 uA gives 11 mV a tap. From the kit's mismatch terms one unit has a sigma of 0.87%, which gives 0.22% at the middle tap and 0.58% on the two units about it. The nominal error is set by the wiring alone, and that is the same for every unit.

## How the MIM arrays are drawn

doc/cap_array.md describes the array: one cap_cmim unit of 10 um, every capacitor point symmetric about the centre, a ring of full or half-width dummy units (`dummy_ring = "half"`), a line of every plate net over or under every unit, and a ptap guard ring. A ratio that can't be centred (two odd counts), a unit under the kit's cmim_minLW or too small for its lines, or a zero count is refused before anything is written.

The same note describes the capacitors that set no ratio. mim_plain draws one square cap_cmim of the value asked, mim_pair two equal capacitors of two units each on the diagonals of a 2 by 2 square, and mos_cap the least count of sg13_lv_nmos gate fingers that reaches the value asked at a gate voltage, from the gm/Id tables. None has dummies, and each stands in a ptap ring.

## How the Gm cell is drawn

- puddle/blocks/gm_cell.py turns cells/NAME.toml into blocks, each a primitive with its parameter table and the cell net on each of its ports.
- Each block is drawn by its primitive's generator, with its own guard ring, and copied flat into the cell. The kit's devices stay instances, and the primitive's own labels are left out.
- The blocks stand in two columns, one each side of a vertical routing channel, 2 um apart outline to outline, wells and implants included. Blocks wider than a limit stay in the left column and the rest go, tallest first, to the shorter column. The generator takes the limit that gives the least outline.
- Every net on more than one rail or ring has one Metal3 track in the channel. A left block's rail runs on Metal2 to its track. A right block's rail steps up through Via2 and Via3 at a pad beside the channel and runs on Metal4 to its track, so that it crosses the left blocks' Metal2.
- Each ring joins its supply through Via1 at its corner next to the channel.
- Every cell net is labelled once on Metal2, the internal nets too, so that a bench can probe v(xdut.fold_p) on the extracted netlist.

Every drain and source of the mirrors and cascodes is shared with a second block, so each group of cells/gm_cell.intent has a scope line that keeps it to the devices on its own gate, or for a sense pair on its own tail. Every block is then checked as its primitive is, with its members on their drains and its common centroid claimed.
