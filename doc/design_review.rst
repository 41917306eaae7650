Design review
=============

These are the findings of the design review of the filter's architecture, in our words, one row a finding.
Each row names the run or test that covers it and says where that stands today.
Of the filter only the primitives (the differential pair, the current mirrors, the resistor string and the MIM unit arrays) and the sizing code are built, so a row whose test or part does not exist yet says "not built yet".
Sizing figures below are from doc/sizing.md as ``make sizing`` wrote it at the commit that adds them, and the tests named are in tests/test_sizing.py unless another file is given.
No requirement or limit was eased to close a finding.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 7 30 28 20 12

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - high
     - The residual offset misses 1 mV.
       A master unit of 1.2 um by 1 um has a raw 3-sigma offset of 15 to 22 mV, the auxiliary pair's own offset counted.
       Uncascoded, a1 + a3 is bounded by gm/gds of about 27 because both pairs load one node.
       That leaves a3 near 13.7 and a residual of 1.4 to 1.6 mV at 3 sigma at tt_27.
     - Cascoded Gm cell everywhere, with NMOS cascodes on the main and auxiliary pairs and cascoded PMOS loads, so a3 is above 50.
       The sizing code computes sigma(Vos) and the residual from the kit's mismatch parameters.
     - Spec row offset_residual on 40 fixed-seed mismatch samples.
       A sizing-code test of its predicted sigma against the Monte Carlo at tt.
     - Offset row not built yet.
       test_offset_sigma_against_the_pair_monte_carlo holds the sizing code's sigma for the master pair against the pair bench's 40 samples at tt_27 and passes.
       The sizing predicts 10.3 to 10.5 mV uncancelled and 0.11 to 0.13 mV cancelled at 3 sigma, with a master node gain of 310 to 782, the 0.1 mV allowance for injection included.
   * - 2
     - high
     - The error amplifier's offset and finite gain go uncancelled.
       In lock V_C2 = vref + Vos_A, so 3.7 to 5 mV at 3 sigma moves f0 by 7 to 10%, and a DC gain of 30 adds 3.3 mV more.
       The f0 row runs without mismatch and can't see this.
     - The error amplifier is the same cascoded Gm cell with its own auxiliary pair, auto-zeroed in the hold phase, with a DC gain of at least 60 dB.
     - loop_offset_mv from the offset bench, held by a project row of 1 mV at 3 sigma.
     - Not built yet.
       Neither the offset bench nor the project row exists.
   * - 3
     - high
     - Outside P2 the master's output is left open with vref applied.
       It rails by 0.25 to 0.35 V a side on 20 to 40 fF, and that charge is dumped into C1 when S2 closes.
       This is 1 to 3 mV against vref, so f0 is 2 to 6% off by an amount the layout sets.
     - Outside P2 the master stays in its offset-storage configuration with the main inputs shorted, and vref reaches them only in P2.
       C1 is reset to vcm, never to ground.
     - The tuned bench prints the master's differential output at the moment S2 closes.
     - Not built yet.
   * - 4
     - high
     - Area.
       Four grounded slave arrays come to 8.4 pF (5,600 um2 bare) against 3,000 um2 planned, and the master's caps to 12 to 42 pF.
       A 150 fF unit takes 138 um2 at the DRC pitch, so with dummy rings the caps alone reach 33,000 to 43,000 um2 and the block 43,900 to 49,800 um2, over the area row.
     - Floating integrating caps drawn as anti-parallel halves, with small grounded CM load caps.
       C2 and C3 are floating, C2 at the smallest ratio the loop analysis allows.
       The sizing code counts unit sites at the DRC pitch with their rings, and the plan stays under 30,000 um2 before layout.
     - A sizing-code test of the area count against a drawn array.
       Spec row area.
     - Missed by the sizing.
       tests/test_area.py holds the count against both drawn arrays, which it meets exactly (11,887 and 3,809 um2), and test_one_array_against_a_hand_count against a hand count of sites.
       The sizing counts 70,136 um2 before routing against the 30,000 um2 the plan allows.
       The eleven cap arrays take 57,636 um2 of it, and a 2 plus 2 unit array with its ring, buses and guard ring takes 3,809 um2 on its own.
       The plan has to change how the small capacitors are drawn (CM loads, C3a and C3b, C2 and the loop filter, seven arrays of about 3,800 to 6,500 um2 each).
       They need no ratio matching to the integrating caps, so they can go without a dummy ring or share arrays.
       The site pitch is 12 um, not 11.75 um, because every unit carries TopMetal2 lines at 2 um width and space.
   * - 5
     - high
     - The f0 budget misses terms.
       Finite master gain (+3.6% at a = 14), compression that depends on the corner (0.3% at ss_125 to 2.5% at ff_m40 for 50 mV), slave gate loading that the master lacks (-1.4%) and slave loss (+0.85%).
       With 22/7 and no mismatch, f0 is 10.34 MHz at tt and 10.47 MHz at ff_m40, with no room left for the random terms.
     - Cascodes take 1/(2a) under 0.5%.
       Replica gate loads on the master's output nodes.
       vref of 30 to 40 mV, chosen at ff_m40.
       The sizing code predicts f0 at every corner from all terms and sets the unit ratio.
     - Spec row f0_tuned at every corner.
       The sizing code's f0 against the simulated f0 at tt.
     - Tuned bench not built yet.
       The sizing predicts every term at every corner and chooses C1 = 43 units for Cintg = 12, which puts f0 at tt at 9.97 MHz.
       With the 3-sigma terms and the 0.5% allowance for the T2 edge the worst error is 2.3 to 4.0%, inside 5%.
       The largest term is the grounded capacitance of the slave's nodes, -13.6% at tt, mostly the cascodes' drains and the CM load caps, and the C1 count takes it out.
       Master-to-slave matching misses the plan's 1% budget at 3 sigma, at 1.25 to 3.09%, because the tail mirrors sit at gm/Id 10 to 21 for headroom.
       test_w0_against_gm_over_twice_cintg checks the biquad's f0 against the hand formula gm1/(2 Cintg), and test_compression_lies_between_square_law_and_weak_inversion checks the compression from the pair's DC sweep against both hand limits.
   * - 6
     - high
     - CI time.
       Separate benches that each lock again, five corners, 40 offset samples and the reruns of two planted faults take at least 75 minutes on 2 cores, over the 60 allowed.
     - One deck a corner locks once and measures every tuned figure from that state.
       The offset bench starts from a preset operating point and runs under 1 us.
       Every bench sets its minutes from a timed run, and simulation, fault reruns included, stays under 100 CPU-minutes.
     - .ci/run prints its run time.
       signoff records the seconds of each check in report.json.
     - Not built yet for the filter.
       .ci/run prints its run time today, over the pair cells and the pair bench only.
   * - 7
     - medium
     - Lock time.
       With a linear V-to-I and gm rising as I^0.6, the loop gain spreads 4 to 1 from ff_m40 to ss_125.
       With 45 degrees of phase margin at ff_m40, ss_125 needs 43 to 52 us, plus 5 to 10 us to slew vtune through the V-to-I dead zone.
     - The error amplifier's tail comes from the mirror tree, so the loop gain tracks the tail current.
       vtune = 0 V gives 0.4 times the nominal tail, so there is no dead zone.
       The sizing code holds 45 degrees at every corner.
     - Spec row lock_time at every corner.
       The sizing code's lock time against the tuned bench at tt.
     - Tuned bench not built yet.
       The sizing's loop has 68 to 81 degrees of phase margin and locks in 1.2 to 7.6 us at every corner, with one error amplifier cell, a window of one fclk period and 3 units of loop-filter cap.
       test_lock_time_against_the_numpy_loop holds the nonlinear python-control model to a plain numpy loop of the same equations, and tests/test_loop.py checks the margin against a hand value.
   * - 8
     - medium
     - The no_cancel and psrr benches have nothing to measure.
       A nominal extracted netlist has only tens of uV of offset, so f0 moves about 0.1% and neither a sign error nor a factor of 2 would show.
       Differential PSRR of a symmetric netlist means nothing for the same reason.
     - no_cancel puts plus and minus 2.5 mV in series with one main gate and compares the f0 shift with -Vos/vref.
       psrr runs on fixed mismatch samples.
     - The no_cancel bench's comparison with the hand value -Vos/vref.
     - Not built yet.
       The pair bench finds 0.77 to 9.7 uV of systematic offset in the extracted pairs, the order of offset this case expects.
   * - 9
     - medium
     - HD3 stretch row missed.
       At 100 mV peak the kit's pair gives -39 dB at tt and -32 dB at ff_m40, where gm/Id is 15.
       The third harmonic of an f0/3 tone lands at f0, where the lowpass has 5.2 dB more gain, so about -34 dB at tt and -26 dB at ff_m40.
     - rppd source degeneration on the input Gm only, which sets only the passband gain.
       The other cells stay replicas of the master.
     - Stretch row hd3, printed at every corner with its best figure.
     - Not built yet.
   * - 10
     - medium
     - Headroom.
       At ss_125 the pair needs a Vgs of 0.57 to 0.60 V, which leaves the tail 0.15 to 0.18 V at a common mode of 0.75 V.
       A 20/2 um tail then moves 1.6% per 10 mV of Vds, so separate CM references for master and slave would detune them.
     - One vcm node for every CMFB reference and the master's input.
       The sizing code picks vcm from 0.75 to 0.8 V by the headroom at ss_125 and at ss, -40 C.
     - An operating-point test that every device of the Gm cell is in saturation at every corner.
     - Gm cell and its test not built yet.
       The sizing places vcm at 0.657 V, in the window of 0.633 to 0.682 V that ss_125 leaves, and every device keeps at least 62 mV at every corner.
       The folded cascode needs a lower vcm than the 0.75 to 0.8 V of this fix, since its PMOS stack takes the room above the outputs.
       test_a_vcm_that_leaves_the_tail_short_is_refused and test_the_sized_cells_keep_their_margins_and_gain cover it.
       The mirror bench prints how far a tail mirror output moves per 10 mV of its Vds, the figure this case turns on.

The capacitor bench finds that the capacitors of one array couple to each other.
In cap_c1_cintg, C1's top plate couples 3.5% of Cintg into Cintg's plates at tt_27, and in cap_c3 C3a couples 2.9% of C3b.
The ratio rows do not see this, since each capacitor is measured with the other's plates held at AC ground.
If C1 of the master and Cintg of the slave share one array, the master's switching reaches the slave through it, so the tuned bench's clock feedthrough must be measured on such an array.

Cases from the second review
----------------------------

A second review found four cases that the architecture does not cover (11 to 14), the first pair bench one more (15) and first operating-point runs of the bare cascoded cell one more (16).
Each gets a rule for the part that will carry it and a row on signoff/pending until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 3 32 35 30

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 11
     - Nothing limits the f0 error that the error amplifier's offset causes over mismatch.
       f0_tuned runs on the nominal netlist, offset_residual covers only the master, and loop_offset_mv is printed without a limit.
     - A project gate that fails when, at any corner, the nominal f0 error plus the 3-sigma loop offset over vref and the matching terms exceed 5%.
       A planted fault in the error amplifier's auto-zero.
     - Not built yet.
       Pending row unbuilt:cell:error_amp:f0_mismatch_gate.
   * - 12
     - The PMOS load currents come from the fixed reference while the tails are tuned over 0.4 to 2.5 times.
       At ss_125 the loads of integrator 1 are about 60 uA short, and the CMFB, with about 20 uA, can't make that up.
     - The load currents come from the same tuned mirror tree as the tails, in matching ratios, and the CMFB corrects only the rest.
       CMFB stability is checked from 0.4 to 2.5 times.
     - Not built yet.
       Pending row unbuilt:cell:bias:load_tracking.
       The sizing gives the currents. The folding source carries twice the input device's current, 80% from the tuned tree and 20% from CMFB, and the sinks carry the cascode branch's current from the tree (sizing/sizes.toml).
       The Gm cell's operating-point test at 0.4, 1 and 2.5 times the tail is not built.
       The PMOS load mirror primitive (mirror_load) and the NMOS tail mirror primitive (mirror_tail) are signed off, the tree is not.
   * - 13
     - Clock feedthrough is measured with vtune frozen and on a nominal netlist.
       That removes its main paths, which are ripple on vtune reaching every tail and mismatch turning common-mode ripple differential.
     - Measure with the loop closed and running, on the same fixed mismatch samples as psrr, and report the worst.
     - Not built yet.
       Pending row unbuilt:bench:tuned:feedthrough_running.
   * - 14
     - Nothing generates vcm or vref on chip.
     - vcm and vref generation in the bias block, with their own current and area budget.
       The master's switched vcm load is kept apart from the slave's CMFB reference.
       Every top-level bench runs from these circuits.
     - Not built yet.
       Pending row unbuilt:cell:bias:vcm_vref.
       The rppd string primitive (rstring16) that the taps will come from is signed off, with its tap-ratio row.
   * - 15
     - The extracted pair gives gm/Id of 7.1 at tt for 6.5 uA a unit, not the 10 the plan assumed.
     - The sizing reads gm/Id from tables of the kit's models at every corner and chooses W, L and Cintg from them.
     - Built.
       The tables in sizing/gmid come from ``make tables``.
       test_gm_against_the_extracted_pair_bench gives 7.25 from the tables at the pair bench's bias against 7.12 measured, and passes within 5%.
   * - 16
     - The telescopic cascode does not fit 1.2 V at ss_125.
     - A folded cascode, sized from ss_125 at the current it needs, with 50 mV of margin and a three-cell gain of at least 100.
     - Sizing built, Gm cell not built yet.
       With the sized devices the telescopic cell's input device and NMOS cascode are 131 mV short at ss_125, and test_telescopic_cascode_is_short_at_the_design_corner holds that.
       The folded cell keeps every margin, and its three-cell gain is 129 to 310.

Cases from the third review and the budget review
-------------------------------------------------

The sizing code's first full run, its own operating-point deck, mismatch seeds of the drawn primitives and planted GDS cases raised six more cases (17 to 22).
A review of the changed budget raised five more (23 to 27).
Each gets a rule for the part that will carry it and a row on signoff/pending until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 3 32 35 30

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 17
     - Eleven MIM arrays, each with its own ring of dummy units, buses and guard ring, take 57,636 um2 of the 70,136 um2 that the sizing counts before routing.
     - Only Cintg and C1, which set f0 through their ratio, are dummy-ringed arrays, and their ring may use half-width dummies.
       C2, C3a and C3b and the loop filter are plain MIM capacitors without dummies, and the common-mode loads are MOS gate capacitors.
     - Parts built, sizing not yet counting them.
       The generators mim_plain, mim_pair and mos_cap and the half-width ring option draw the cells mim_c2, mim_lf, mim_c3, mos_cap_cm and cap_c1_cintg_half (doc/cap_array.md gives their areas).
       tests/test_mim.py, tests/test_mos_cap.py and tests/test_cap_array.py hold their refusals and sizes, and the rows mim_*, mos_cap_value and cap_ratio_c1_cintg_half hold the extracted cells.
       Drawn, C2 takes 817 um2, the loop filter 457 um2, C3a with C3b 663 um2 and a common-mode load 69 um2, where a 2 plus 2 array takes 3,809 um2, and the half ring takes cap_c1_cintg from 11,887 to 9,793 um2 (signoff run signoff/puddle.toml on the commit that adds the cells' last rows).
       The sizing code still counts every capacitor as a full array, so the area miss stays on pending under unbuilt:sizing.
   * - 18
     - The transistors' drawn area is not budgeted, and the block would reach 40,000 um2 from transistors and capacitors before routing.
     - Every part is counted from its generator's drawn outline, and pairs that drive one node share one folded stack.
     - Not built yet.
       Pending row unbuilt:sizing.
   * - 19
     - Master-to-slave matching is 1.25 to 3.1% at 3 sigma with tails of L 2 um, so the worst f0 error is 4.03% at ff_m40 before extraction.
     - Tails of L 4 to 8 um at the same W/L with gm/Id tables that reach those lengths, and vref chosen from 20 to 40 mV.
     - Not built yet.
       Pending row unbuilt:sizing.
   * - 20
     - At ss_125 every device keeps 50 mV of margin only while vcm stays within 25 mV of 0.657 V.
     - The vcm string, its buffer and every CMFB loop carry an accuracy budget against that window, and the Gm cell's saturation test runs at the window's ends.
     - Not built yet.
       Pending rows unbuilt:cell:bias:vcm_vref and unbuilt:cell:gm_cell.
   * - 21
     - The layout check passed a guard ring with 2 um of its length out of the implant, a ring thinned from inside to a legal 0.3 um and a unit of an eight-unit row 40 nm off its pitch.
       One MIM unit moved by 100 nm failed with 1,442 lines, none of which named the unit.
     - The implant covers the whole ring, the ring keeps the width its intent gives, every unit stands on its row or array pitch within one grid, and a misplaced unit is named in one line.
     - Built.
       test_fault_planted_in_a_built_cell in tests/test_layout_check.py plants each case in a copy of a built cell (implant_cut, ring_thinned, row_unit_moved, mim_unit_moved) with the cases one grid inside and one grid past each limit, and each fails with one line that names the side or the unit.
       test_moved_unit_moves_no_other_site holds that the moved MIM unit is the only failure.
   * - 22
     - The sizing code's node gain is 16 to 29% below a simulation of the same devices, since it takes the two stacks at opposite ends of the swing and leaves out the cascodes' body effect.
     - The gain stays a lower bound, and the sizing report says so.
     - Not built yet.
       The Gm cell bench that would compare them does not exist (unbuilt:cell:gm_cell).
   * - 23
     - The folding node's pole near 95 MHz lags each integrator by 5.5 to 6.7 degrees at 10 MHz, which takes Q to 3.2 to 4.0.
     - Short cascodes and folding devices at high current density, and a phase lead from a triode MOS in series with each Cintg half where the pole can't pass about 1 GHz.
       The sizing code carries the pole and the lead in Q and f0.
     - Not built yet.
       Pending rows unbuilt:sizing and unbuilt:cell:gm_cell.
   * - 24
     - One replica cell as error amplifier has a gain of 310 at ss_125, so holding vtune needs 1.7 mV at its input, 8.5% of f0 at vref of 20 mV, and an auto-zero that resets its output dumps its charge onto the loop state.
     - The error amplifier is its own amplifier with at least 80 dB at every corner, auto-zeroed on the input side, and the sizing code carries vtune/(A vref) and the switches' charge.
     - Not built yet.
       Pending rows unbuilt:cell:error_amp and unbuilt:sizing.
   * - 25
     - vcm as I R from the reference current spreads 20% or more over corners, against a window of 0.633 to 0.682 V at ss_125.
     - The string runs across the supply, so vcm and vref are ratios of VDD.
     - Not built yet.
       Pending row unbuilt:cell:bias:vcm_vref.
   * - 26
     - The capacitor targets do not hold: at N = 4 C1 is 43 units, and the caps come to 20,000 to 24,500 um2 against 14,300.
     - N = 2 as a sizing choice with a 0.25 ns edge budget, C1 with one fractional unit, and targets from drawn figures.
     - Not built yet.
       Pending row unbuilt:sizing.
   * - 27
     - The transistor targets do not hold: the block comes to about 48,000 um2 at Cintg 12 and 37,500 um2 at Cintg 8.
     - Each group's length is a sizing choice by drawn area, with long L only for the tails that set f0.
     - Not built yet.
       Pending row unbuilt:sizing.

Checks that extraction can't make
---------------------------------

Extraction sees only R and C, so a missing guard ring, a missing dummy or a broken centroid passes every bench.
The layout check (doc/layout_check.md) reads each GDS against the cell's committed intent file and fails on any of the three.
It runs on every primitive in CI, and the planted fault dummy_removed, which drops one end dummy from the pair generator, makes it fail.
The kit's KLayout LVS deck runs in deep mode on every primitive as ``make klvs``, next to signoff's Magic and netgen LVS, and every cell matches.
The planted fault mim_spacing_cut draws two units of the MIM arrays 0.5 um apart, and the kit's DRC deck fails it on MIM.b.
