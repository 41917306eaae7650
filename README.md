# puddle-tune

puddle-tune is a Python library of matched layout primitives for the IHP SG13G2 PDK at 1.2 V, and of the blocks built from them. The first block is a 10 MHz fully differential Gm-C filter. A replica (master) integrator, locked to fclk/N, tunes the filter's transconductors, and the block has its own offset cancellation and bias. The tuning only works if master and slave match and the offset is cancelled, so every primitive exists to make matching good and checkable.

The filter and its tuning follow EE247 Lecture 6, Filters: continuous-time filters and frequency tuning, in the sections "Terminated Gm-C Integrator", "Master-Slave Frequency Tuning, 3-Reference Integrator Locked to Reference Frequency" and "Gm-Cell Offset Induced Error Solution".

## Built today

The common-centroid differential pair and the rppd resistor string exist, each with its testbench. Everything else is listed on signoff/pending, and the design review findings with their status are in doc/design_review.rst.

| part | what it is | area (um2) | drc, lvs, pex | rows |
| --- | --- | --- | --- | --- |
| cc_pair_master | 2 units of 0.6 um by 1 um a side, one ABBA row | 101.71 | pass | pair_offset_master, pair_sigma_master |
| cc_pair_slave | 4 units a side, two complementary rows | 197.52 | pass | pair_offset_slave, pair_sigma_slave |
| cc_pair_x4 | 8 units a side, two complementary rows | 298.58 | pass | pair_offset_x4, pair_sigma_x4 |
| rstring16 | 16 rppd units of 1 um by 4 um in one row, every tap brought out | 240.49 | pass | string_worst_tap, string_sigma_middle, string_sigma_vref |

A unit is one 0.6 um finger. The plan's 1.2 um by 1 um device is two units, so the master pair has one plan device a side, the slave pair two and cc_pair_x4 four.
| benches/pair.sp | DC sweep of the three extracted pairs, followed by puddle.pair_ratio | | | all six pair rows |
| benches/string.sp | operating point of the extracted string at 10 uA, followed by puddle.string_ratio | | | all three string rows |

The pair rows are project rows in signoff/puddle.toml, with their limits there. All six are met.

| row | figure | result |
| --- | --- | --- |
| pair_offset_master | systematic input offset, nominal, five locked corners | 0.77 to 0.92 uV |
| pair_offset_slave | same | 5.7 to 7.2 uV |
| pair_offset_x4 | same | 6.6 to 9.7 uV |
| pair_sigma_master | sigma of offset over the kit-derived sigma of 5.21 mV, 40 samples at tt_27 | 1.11 |
| pair_sigma_slave | same, over 3.68 mV | 0.79 |
| pair_sigma_x4 | same, over 2.60 mV | 0.95 |
| string_worst_tap | largest tap ratio error e_k, nominal, five locked corners | -2.2e-5 to -2.7e-5 % |
| string_sigma_middle | sigma of e_8 over the kit-derived sigma of 0.218%, 40 samples at tt_27 | 0.94 |
| string_sigma_vref | sigma of the error of V9 - V7 over the kit-derived sigma of 0.576%, same samples | 0.87 |

Figures in both tables come from signoff run signoff/puddle.toml, signoff 1.6c. The kit-derived sigma of a pair comes from puddle/mismatch.py, and that of the string from puddle/rppd_model.py. Both read the kit's mismatch coefficients.

The pair bench gives a gm/Id of 7.1 at tt for 6.5 uA a unit, not the 10 assumed so far for the Gm cell. The sizing code must start from the measured figure (pending row unbuilt:sizing:gm_over_id).

## Set-up

The kit must be at $PDK_ROOT/ihp-sg13g2.

```
make signoff
make test
```

- `make signoff` builds every layout and netlist from source into build/ and runs `signoff run signoff/puddle.toml`.
- `make test` builds, then runs pytest.
- CI runs `.ci/run`, which makes the venvs, builds, runs the tests and sign-off, and prints signoff/pending and its own run time.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that fails is on signoff/pending, which lists the open work.

## Tools

- Python 3.11, with the venvs .venv and .venv-hdl21 made by the Makefile from requirements.txt and requirements-hdl21.txt
- KLayout's pip module (klayout) in .venv, which draws the layouts from the kit's SG13_dev PCells
- Hdl21 and ihp-hdl21 in .venv-hdl21
- ngspice
- Magic and Netgen, which signoff uses for extraction and LVS
- the IHP SG13G2 PDK (ihp-sg13g2) under $PDK_ROOT
- `signoff`

## Netlists

Netlists are written by Hdl21 7.0.0 with ihp-hdl21 7.0.0, in a venv of their own. Both install from PyPI and work on Python 3.11 here, so we use them and have not built a Jinja2 netlister. An Nmos needs `family=CORE` to resolve to sg13_lv_nmos. The layout and netlist generators read the same cells/NAME.toml, so a size is written once.

## Repository layout

| path | holds |
| --- | --- |
| puddle/ | the generators and their helpers (kit access, parameters, drawing, guard ring, pair, string, mismatch, rppd model, pair and string ratios, string read-back) |
| cells/ | one parameter file a cell |
| benches/ | ngspice testbenches that signoff runs, and plot_string.py, which plots a run's tap errors into doc/string.png |
| signoff/ | puddle.toml, the locked puddle.limits.toml, and pending with the open work |
| tests/ | pytest, with cases/, fixtures/ and faults/ (the patches of the planted faults) |
| doc/ | design_review.rst, string.png |
| .ci/run | the CI script |

build/ is generated and not committed.

## How the pair is drawn

- Each unit is one finger of the kit's nmos PCell.
- Two units a side are placed as one ABBA row.
- An even count of four or more units a side is placed as two complementary rows (ABBA over BAAB), mirrored about a band of Metal2 rails between them. Metal3 straps at both sides join the rows.
- A dummy unit is placed at each row end, with gate, source and drain tied to b.
- A closed ptap guard ring, labelled b, surrounds the pair.
- The ports da, db, ga, gb, s and b are labelled on metal in the top cell.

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

