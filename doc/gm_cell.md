# Gm cell

## Design

gm_cell is the folded cascode of the plan, built from the primitives at the sizes of sizing/sizes.toml. gm_cell_x3 is the same stack with the three pairs of integrator 1 folding into it. Both are written from cells/NAME.toml by puddle/blocks/gm_cell.py (netlist) and puddle/blocks/gm_cell_layout.py (layout).

| group | primitive | unit W by L (um) | gm_cell units | gm_cell_x3 units |
| --- | --- | --- | --- | --- |
| input pair M1, M2 | cc_pair | 2 by 1 | 2 a side | 4, 4 and 2 a side |
| tail M10 | mirror, NMOS | 3.64 by 4 | reference 2, tail 4 | reference 2, tails 8, 8 and 4 |
| folding sources, tracking part | mirror, PMOS | 0.34 by 0.5 | reference 5, 8 a side | reference 5, 48 a side |
| folding sources, CMFB part | mirror, PMOS | 0.34 by 0.5 | diode 2, 2 a side | diode 2, 12 a side |
| PMOS cascodes | cascode | 2.48 by 0.5 | reference 2, 2 a side | reference 2, 14 a side |
| NMOS cascodes | cascode | 3.3 by 2 | 4 a side | 28 a side |
| NMOS sinks | mirror, NMOS | 1.86 by 2 | reference 2, 2 a side | reference 2, 14 a side |
| CMFB tails | mirror, NMOS | 1.86 by 2 | reference 2, 2 each | same |
| CMFB sense pairs | cc_pair, two | 1 by 1 | 2 a side each | same |
| CMFB sense diode | mirror, PMOS | 0.34 by 0.5 | 4 on cmfb_x | same |

- Per side the master cell carries the sized widths within the 10 nm finger grid (tests/test_gm_cell.py holds them to sizing/sizes.toml): fold 3.4 um, PMOS cascode 4.96 um, NMOS cascode 13.2 um, sink 3.72 um, tail 14.56 um.
- The folding current is the pair's plus the cascode branch's. 80% comes from the folding reference and tracks the tails, and 20% is steered by CMFB. In gm_cell_x3 the branch carries 14 sink units, 1.18 times the 2.97 slave side currents that the sizing asks, since a side's folding units must be even for the mirror's centred row.
- The folding reference has its own PMOS cascode on vcp, so it sits at the folding node's Vds. Without it the short folding sources deliver 14% less than their ratio, and the CMFB must make it up with an output common-mode error of 21 mV. The sinks are 2 um long and their reference is a plain diode. A cascode there would leave the reference's cascode in triode, since the sink's Vgs is only 20 mV above its drain.

### CMFB

Two NMOS source-coupled pairs compare each output with vcm. Their vcm-side drains meet on the PMOS diode cmfb_y, whose mirror is the CMFB part of the folding sources, and their output-side drains meet on the diode cmfb_x. A rising output common mode takes current from cmfb_y, so less folding current reaches the cascodes and the outputs come down.

- We sense at gates. The integrator's output resistance is about gain over gm, a few Mohm, and a resistive sense would have to be far above that to leave the DC gain alone.
- The loop needs a common-mode load, which the MOS gate capacitors and the plates give (Integrator building blocks, Figure 3.19). The differential Cintg does not load it.
- The common-mode error is the tracking part's error over the CMFB part's transconductance. With cmfb_x tied to vdd the sense devices sat at unequal Vds and the error was 15 mV at ss_125. The diode takes it to under 8 mV.
- From outputs at 0 V the output-side devices are off, cmfb_y takes both tails, the CMFB part doubles and pulls the outputs up. From vdd it turns off and the sinks pull them down. Neither end holds.

## Ports

| port | what drives it |
| --- | --- |
| inp, inn (inp1 to inn3 in gm_cell_x3) | inputs at vcm |
| outp, outn | outputs |
| sense_p, sense_n | the CMFB sense gates, tied to outp and outn by the user, so that a bench can break the loop |
| vcm | common-mode reference |
| itail, isink | reference currents into NMOS diodes, 2.715 uA at the nominal tail |
| ifold | reference current out of the folding reference, 2.715 uA |
| icmfb | reference current of the CMFB tails, 1.086 uA |
| vcp, vcn | cascode gates |
| vdd, vss | supplies |

A rising inp takes current from fold_n, so outn falls and outp rises. The internal nets tail, fold_p, fold_n, fold_ref, sink_p, sink_n, cmfb_y, cmfb_x, cmfb_tail_p and cmfb_tail_n are labelled, and the benches probe them.

## Bias in the benches

The bias block will drive the references and the cascode gates. Until it exists the benches drive the references from ideal sources in the ratio above, times the tail scale, and set vcp and vcn by slow ideal servos. vcp holds fold_ref 295 mV below vdd and vcn holds sink_p at 280 mV, the sizing's node voltages at the nominal tail. These two voltages are what the bias block must hold.

## Layout

Each block is drawn by its primitive's generator with its own guard ring and copied flat into the cell, in two columns beside one channel of Metal3 tracks (README, How the Gm cell is drawn). Every net is labelled, so the benches probe the inner nets on the extracted cell. cells/NAME.intent holds each block as one layout-check group, scoped to its own gate or tail net.

| cell | outline (um) | area (um2) | blocks' own outlines (um2) | the sizing's count of the same groups (um2) |
| --- | --- | --- | --- | --- |
| gm_cell | 68.62 by 66.64 | 4,573 | 2,368 | 843 for the master's pair and stack, without tail, references and CMFB |
| gm_cell_x3 | 203.04 by 86.01 | 17,463 | 7,982 | 2,141 for the shared stack, without pairs, tails, references and CMFB |

The drawn cells are 3 to 8 times the sizing's count. The sizing counts each group in one mirror row and leaves out the references, the CMFB, the gaps and the channel, so its 28,311 um2 before routing does not hold for the drawn cells. The shared stack's rows run to 174 um, which the two columns place badly.

## Testbenches

| bench | deck, post | what it runs |
| --- | --- | --- |
| gm_cell | benches/gm_cell.sp, puddle.measure.gm_cell_op | operating point with outputs free and held, gm1 and the folding-node pole from an AC run with outputs held, DC gain with outputs free; once a corner, DC sweeps of the tail scale from 0.4 to 2.5 with the outputs held at vcm plus and minus 55.3 mV and vcm at 0.573, 0.593 and 0.613 V |
| gm_phase | benches/gm_phase.sp, puddle.measure.gm_phase | the cell driving Cintg as two anti-parallel halves of 303.2 fF and 303.2 fF to ground a side, with and without a lead device of W 34 um, L 0.5 um in series with each half, lag at 10 MHz against an ideal integrator |
| cmfb | benches/cmfb.sp, puddle.measure.cmfb_loop | common-mode loop gain by a probe in both sense lines, two AC runs, against the lines broken by 1e3 H and injected through 1e-3 F |
| cmfb_start | benches/cmfb_start.sp, puddle.measure.cmfb_start | transient from outputs at 0 V and at vdd, time to stay within 5 mV of the final value, final common mode |
| gm_cell_x3, cmfb_x3 | benches/gm_cell_x3.sp and cmfb_x3.sp, puddle.measure.gm_x3 and cmfb_loop | the shared stack: gain from pair 1 with pair 3 at vcm, gain with pair 3 as the termination against gm1/gm3, lag at 10 MHz, output common mode, and the CMFB probe with the termination |

Saturation margins take each device's Vdsat from the gm/Id table of its kind and length at the corner, at its node voltages. The margin row is read at the corner's tail in lock from sizing/predictions.csv (1.00 times at tt_27, 1.70 at ss_125, 0.65 at ff_m40). vcm is allowed 20 mV either side of 0.593 V, and the rest of the ss_125 window of 0.561 to 0.624 V is left to the CMFB loop's error.

### Operating points on the extracted cells

Signoff extracts the cells afresh on every run, and the pieces it splits a net into differ from run to run. Of eight extractions of gm_cell from separate runs, six differ from each other. Each run therefore solves a slightly different circuit, and a fresh operating point that needs gmin or source stepping on one extraction may fail on the next. When all of these fail, ngspice runs a 10 us transient and takes its end as the operating point. The servos' 1e6 F gates don't move in 10 us, so such a point is not the bench's circuit. CI failed on three runs, a saturation point at ff_m40 that settled with fold_ref at 0.943 V, a gm3 of nearly zero from gm_cell_x3 at sf_27, and a cmfb_start run at ff_m40 that had not finished in 2 minutes. CI's notes named the transient fallback in cmfb and cmfb_start. We reproduced the first failure on one extraction here, where the sweep's first point fell to the fallback. The other two we could not reproduce.

- Every deck sets nodesets on every labelled net of each cell it holds, at the free operating point of tt_27 and the nominal tail.
- Every post step fails on a log where ngspice took the transient fallback.
- Each bench's time-out is set from its slowest run on 2 cores (doc/ci_timing.md). A run that falls back fails its post whatever its time.

We ran every deck of this commit on copies of five of those gm_cell extractions and of three gm_cell_x3 extractions, at every corner and tail scale, outside signoff and with the posts of this commit (415 runs). No run fell back, and every post passed. Before the nodesets, one of the five gm_cell extractions failed the ff_m40 saturation sweep in the same way as CI. Gmin stepping is still taken by every operating point of cmfb_x3 at ss_125 on two of the three extractions. The nodesets also cut the runs, gm_cell_x3 from about 200 s to 10 to 20 s.

## Limits

| row | limit | why |
| --- | --- | --- |
| gm_cell_gain, gm_cell_x3_gain | 100 or more | the plan's node gain, which keeps 1/(2a) under 0.5% of f0 |
| gm_cell_margin | 50 mV or more at the lock tail | the sizing's margin |
| gm_cell_saturated | 0 mV or more from 0.4 to 2.5 times | every device in saturation over the tuning range |
| gm_cell_gm | 0.9 to 1.1 of the table's gm at the same current | catches a factor of 2 or a wrong current; the loop tunes gm, so no tighter limit sets f0 |
| gm_cell_lag, gm_cell_x3_lag | 0.5 degrees either way | the lag budget of Q |
| cmfb_pm, cmfb_x3_pm | 45 degrees or more | |
| cmfb_gain, cmfb_x3_gain | 20 dB or more | the CMFB must hold the output common mode against the tracking error |
| cmfb_offset, cmfb_x3_offset, cmfb_start_final | 10 mV either way | what the vcm window at ss_125 leaves after the vcm chain's 20 mV |
| cmfb_start | 1000 ns or less | well inside the lock time |

## Results

From signoff run signoff/puddle.toml on the commit that adds the Gm cell, extracted, at the tail scales 0.4, 1 and 2.5.

| figure | tt_27 | ss_125 | ff_m40 | sf_27 | fs_27 |
| --- | --- | --- | --- | --- | --- |
| DC gain | 815, 662, 481 | 575, 486, 317 | 1072, 823, 596 | 803, 655, 477 | 831, 671, 485 |
| gain over the sizing's lower bound | 1.25, 1.30, 1.40 | not found, 1.32, 1.47 | 1.27, 1.31, 1.39 | 1.24, 1.28, 1.37 | 1.26, 1.31, 1.43 |
| gm1 over the table's | 0.954, 0.942, 0.928 | 0.946, 0.937, 0.918 | 0.960, 0.943, 0.930 | 0.954, 0.943, 0.930 | 0.954, 0.941, 0.927 |
| folding-node pole (MHz) | 54, 97, 165 | 44, 81, 140 | 63, 112, 188 | 54, 98, 166 | 53, 97, 165 |
| least margin at the lock tail (mV) | 52.4 | 45.9 | 19.7 | 21.4 | 79.7 |
| least margin from 0.4 to 2.5 (mV) | 6.0 | -37.3 | 0.2 | -25.5 | 33.6 |
| lag at 10 MHz with the lead (degrees) | 7.2, 3.8, 2.1 | 8.7, 4.6, 2.4 | 6.2, 3.3, 1.8 | 7.4, 3.9, 2.1 | 7.1, 3.8, 2.1 |
| lag without the lead (degrees) | 9.6, 5.4, 3.1 | 11.6, 6.4, 3.6 | 8.1, 4.6, 2.7 | 9.7, 5.4, 3.1 | 9.5, 5.3, 3.0 |
| CMFB loop gain (dB) | 46.9, 46.1, 43.7 | 43.8, 43.3, 39.5 | 49.6, 48.3, 46.0 | 46.8, 45.9, 43.5 | 47.1, 46.3, 43.8 |
| CMFB unity gain (MHz) | 2.7, 5.5, 10.0 | 2.1, 4.1, 7.3 | 3.5, 7.0, 12.8 | 2.7, 5.4, 9.8 | 2.8, 5.6, 10.2 |
| CMFB phase margin (degrees) | 82.2, 81.1, 80.2 | 82.9, 82.0, 81.7 | 81.5, 80.1, 79.1 | 82.0, 81.0, 80.2 | 82.3, 81.1, 80.3 |
| output common mode - vcm (mV) | -7.3, 2.0, 12.5 | -14.3, 0.2, 17.1 | -5.8, 0.6, 8.5 | -2.4, 6.6, 17.3 | -11.7, -2.3, 8.2 |
| start from 0 V (ns) | 647, 272, 122 | 672, 291, 138 | 637, 263, 114 | 633, 269, 121 | 663, 275, 123 |

The shared stack:

| figure | tt_27 | ss_125 | ff_m40 | sf_27 | fs_27 |
| --- | --- | --- | --- | --- | --- |
| DC gain | 252, 210, 156 | 176, 153, 102 | 336, 264, 195 | 248, 208, 155 | 258, 214, 158 |
| terminated gain over gm1/gm3 | 0.994, 0.990, 0.985 | 0.992, 0.987, 0.977 | 0.996, 0.992, 0.988 | 0.993, 0.989, 0.984 | 0.996, 0.991, 0.986 |
| lag at 10 MHz with the lead (degrees) | 3.44, 1.71, 0.58 | 4.15, 2.04, 0.69 | 2.99, 1.50, 0.46 | 3.54, 1.76, 0.60 | 3.36, 1.68, 0.56 |
| lag without the lead (degrees) | 5.43, 3.01, 1.38 | 6.58, 3.60, 1.63 | 4.65, 2.60, 1.14 | 5.48, 3.04, 1.39 | 5.39, 2.99, 1.37 |
| output common mode - vcm (mV) | -6.2, 2.6, 12.8 | -12.3, 1.4, 17.5 | -5.0, 1.2, 8.8 | -1.6, 7.1, 17.2 | -10.2, -1.4, 8.6 |
| CMFB loop gain (dB) | 34.0, 33.9, 33.0 | 32.5, 32.5, 29.9 | 35.6, 35.4, 34.4 | 33.8, 33.7, 32.7 | 34.2, 34.2, 33.3 |
| CMFB phase margin (degrees) | 62.2, 58.5, 56.1 | 64.7, 61.5, 60.6 | 60.0, 55.9, 53.2 | 61.6, 58.1, 56.0 | 62.8, 58.8, 56.3 |

The shared stack's figures are from signoff run signoff/puddle.toml on the commit that sets the nodesets, at the same three tail scales. doc/gm_cell.png plots the single cell's margins over the tail scale, its lag and its common mode. benches/plot_gm_cell.py drew it from the run of the commit that adds the Gm cell (`make plots`).

## Second figures

| figure | held against | result |
| --- | --- | --- |
| gm1 | the gm/Id table at the same drain current (tests/test_gm_cell_op.py) | 0.942 at tt_27, schematic; a lone pair at the same bias gives 0.991 |
| folding-node pole | gm of the PMOS cascode over the node's device capacitance from the tables | 0.97 on the schematic at tt_27, 0.37 on the extracted cell |
| lag without the lead | atan(f0 / pole) with the pole from the tables (tests/test_gm_phase.py) | 0.85 on the schematic at tt_27 |
| CMFB loop gain and margin | the lines broken by L and C in the same deck | within 0.2 dB and 0.3 degrees near unity gain at every run |
| start time | the CMFB current charging the load to vcm | 269 ns against 166 ns at tt_27, order of magnitude only |
| Vdsat | the model's own at one device's terminal voltages | within 0.02 mV for the folding reference's cascode, 2.6 mV off for the 3.64 um tail unit, a listed miss |
| gain of the terminated shared stack | gm1/gm3 from the same deck | 0.977 to 0.996 |

## Misses

- The lag misses by 1.3 to 8 degrees on the extracted cell. An earlier run read 9.4 degrees at ss_125, 0.4 times, where this one reads 8.7. That run's log is gone, so we can't say whether its operating point fell to ngspice's transient fallback. With the nodesets of the next section the point reads 8.70 to 8.71 degrees on three extractions. The folding nodes carry 42 to 50 fF of wiring beside about 29 fF of devices, so the pole falls from 260 MHz by hand to 97 MHz at tt_27. The lead of 34 um was sized by the sizing code against the pole without wiring. A sweep of the lead's width on the extracted tt_27, ss_125 and ff_m40 runs at the nominal tail took the lag to 0.13, -0.04 and 0.33 degrees at 8 um, but left 1.5 degrees at 0.4 times at tt_27. The folding node wants a compact placement of the pair, the folding sources and the PMOS cascodes, and the sizing code wants the extracted wiring in its pole and its lead.
- The margin at the lock tail misses at ff_m40, sf_27 and ss_125. The folding reference's cascode has the folding source's Vsg less the 295 mV that vcp holds, which is too little where the folding source runs at low Vsg. At ss_125 the tail has 45.9 mV.
- The output common mode leaves 10 mV at 0.4 and 2.5 times, in the single cell and in the shared stack. The sinks' diode reference sits at its Vgs while the bench holds the sink node at 280 mV. Holding the sink node at the reference's voltage instead took the error at 2.5 times to 1.8 mV at tt_27 and 4.0 mV at sf_27, and at 0.4 times at ss_125 to -6.9 mV (extracted runs, one each). Its cost in the NMOS cascode's margin was not run.
- The sizing's gain ratio at ss_125, 0.4 times, is not found: the sizing's stack can't place its pair at that current from a source at 0 V.
