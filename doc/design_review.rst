Design review
=============

These are the findings of the design review of the filter's architecture, in our words, one row a finding.
Each row names the run or test that covers it and says where that stands today.
Of the filter the primitives (the differential pair, the current mirrors, the resistor string and the MIM unit arrays), the sizing code, the Gm cell, the integrator and the slave filter are built, so a row whose test or part does not exist yet says "not built yet".
Gm cell figures are from signoff run signoff/puddle.toml on the commit that adds the Gm cell, on the extracted cells (doc/gm_cell.md).
Filter figures are from signoff run signoff/puddle.toml on the commit that adds the filter's HD3, on the extracted cells (doc/gmc_filter.md).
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
       The Gm cell is cascoded on both stacks (gm_cell), and its extracted single-cell gain is 317 to 1072 over every corner and 0.4 to 2.5 times the tail (row gm_cell_gain, met), 1.24 to 1.47 times the sizing's lower bound.
       test_offset_sigma_against_the_pair_monte_carlo holds the sizing code's sigma for the master pair against the pair bench's 40 samples at tt_27 and passes.
       The sizing predicts 16.4 to 17.3 mV uncancelled and 0.13 to 0.18 mV cancelled at 3 sigma, with a master node gain of 208 to 548, the 0.1 mV allowance for injection included.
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
     - Met by the sizing, spec row not built yet.
       The sizing draws every part with its generator and counts 28,311 um2 before routing against the 30,000 um2 the plan allows, with only Cintg and C1 drawn as dummy-ringed arrays (finding 17).
       tests/test_area.py holds drawn() to built cells in whole nm and the formula count of a full-ring array to the drawn one.
       The area row waits for the laid-out block (unbuilt:cell:tuned_filter).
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
       The sizing predicts every term at every corner and chooses C1 = 7.5 units for Cintg = 4, which puts f0 at tt at 10.002 MHz.
       With the 3-sigma terms and the 0.5% T2 edge of N = 2 the worst error is 2.5 to 3.98%, inside the 4% that keeps 1% of the row for extraction.
       The largest term is the grounded capacitance of the slave's nodes, -16.1 to -18.3%, mostly the pairs' gates, the cascodes' drains and the CM load caps, and the C1 count takes it out at tt.
       The slave loss is +0.03 to +0.09% with cascodes, the finite master gain +0.09 to +0.24% and the compression at 20 mV +0.32 to +1.94%.
       test_w0_against_gm_over_twice_cintg checks the biquad's f0 against the hand formula gm1/(2 Cintg), test_compression_lies_between_square_law_and_weak_inversion checks the compression from the pair's DC sweep against both hand limits, and tests/test_sizing_checks.py holds it to a sweep on a kit tail.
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
       The sizing's loop has 66 to 79 degrees of phase margin and locks in 2.8 to 9.2 us at every corner, with one error amplifier cell of current, a window of one fclk period, 1 unit of loop-filter cap and the error amplifier's 80 dB as a leak.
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
     - Degeneration not built yet.
       The filter without it (gmc_filter bench, stretch row gmc_filter_hd3) gives -27.0 dB at tt_27 and -23.5 dB at ff_m40 at the tail scale for 10 MHz, 1.5 to 1.6 times the sizing's lock tail, and -35.3 dB at ss_125 (doc/gmc_filter.md).
   * - 10
     - medium
     - Headroom.
       At ss_125 the pair needs a Vgs of 0.57 to 0.60 V, which leaves the tail 0.15 to 0.18 V at a common mode of 0.75 V.
       A 20/2 um tail then moves 1.6% per 10 mV of Vds, so separate CM references for master and slave would detune them.
     - One vcm node for every CMFB reference and the master's input.
       The sizing code picks vcm from 0.75 to 0.8 V by the headroom at ss_125 and at ss, -40 C.
     - An operating-point test that every device of the Gm cell is in saturation at every corner.
     - Built, unmet.
       The gm_cell bench sweeps the tail scale from 0.4 to 2.5 with the outputs at vcm plus and minus the swing and vcm at 0.573, 0.593 and 0.613 V, and rows gm_cell_margin and gm_cell_saturated judge every device (tests/test_gm_cell_op.py).
       On the extracted cell the least margin at the lock tail is 19.7 to 79.7 mV, under 50 mV at ff_m40, sf_27 and ss_125, and from 0.4 to 2.5 times it falls to -37.3 mV at ss_125. The folding reference's cascode limits, and the tail at ss_125. Both rows are on signoff/pending.
       The sizing places vcm at 0.593 V, in the window of 0.561 to 0.624 V that ss_125 leaves, and every device keeps at least 66 mV at every corner.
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
     - Built in the Gm cell, the tree not built yet.
       gm_cell splits its folding current into a tracking part mirrored from the reference ifold and a CMFB part of 20%, and its sinks mirror isink, so every load current enters as a reference that the tree will drive (doc/gm_cell.md, tests/test_gm_cell.py holds the balance and the share).
       The benches drive all references in proportion at 0.4, 1 and 2.5 times: the CMFB loop keeps 79 to 83 degrees of margin and 39.5 to 49.6 dB of gain (rows cmfb_pm and cmfb_gain, met), and the output common mode stays within -14.3 to +17.3 mV of vcm (row cmfb_offset, on signoff/pending for 0.4 and 2.5 times).
       Pending row unbuilt:cell:bias:load_tracking is narrowed to the tree and the cascode biases.
       The sizing gives the currents. The folding source carries twice the input device's current, 80% from the tuned tree and 20% from CMFB, and the sinks carry the cascode branch's current from the tree (sizing/sizes.toml).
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
     - Built.
       gm_cell and gm_cell_x3 are folded cascodes, signed off in DRC, LVS and extraction; their gain rows gm_cell_gain and gm_cell_x3_gain are met (317 to 1072 for one cell, 153 to 264 for the shared stack at the nominal tail).
       With the sized devices the telescopic cell's input device and NMOS cascode are 170 mV short at ss_125, and test_telescopic_cascode_is_short_at_the_design_corner holds that.
       The folded cells keep every margin, and the gain of integrator 1's node with three cells is 115 to 293.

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
     - Built.
       The sizing code draws every capacitor with its generator at the chosen size and counts the outline: Cintg and C1 as arrays with half-width rings, C2 and the loop filter with mim_plain, C3a with C3b with mim_pair and the common-mode loads with mos_cap.
       The capacitors come to 11,432 um2 of the 28,311 um2 before routing (doc/sizing.md, Area).
       tests/test_area.py holds drawn() to the built GDS of mirror_tail, cap_c1_cintg_half and cc_pair_slave in whole nm, and test_the_tail_group_count_against_the_drawn_tail_cell holds the sizing's count of the tails to the built mirror_tails.
       The cells mim_c2, mim_lf and mos_cap_cm are redrawn at the new sizes and pass their rows (signoff run signoff/puddle.toml on the commit that resizes them).
   * - 18
     - The transistors' drawn area is not budgeted, and the block would reach 40,000 um2 from transistors and capacitors before routing.
     - Every part is counted from its generator's drawn outline, and pairs that drive one node share one folded stack.
     - Built.
       Pairs are counted with cc_pair, and the tail tree, folding sources, cascodes, sinks and lead devices with the mirror generator in even counts of units no wider than 5 um, the width of the gm/Id sweep.
       They come to 9,079 um2, and the blocks with no generator yet carry the plan's 7,800 um2.
       The sizing compares integrator 1 with one shared stack and with one stack per cell at every corner (doc/sizing.md).
       A shared stack's branch must carry the node's peak signal current, 2.97 times a slave side at ff_m40, so it saves no current, and its gain is 103 against 115 per cell at ss_125.
       The chosen point has one stack per cell.
       test_a_stack_group_is_counted_in_even_units and test_the_tail_group_count_against_the_drawn_tail_cell hold the counts.
   * - 19
     - Master-to-slave matching is 1.25 to 3.1% at 3 sigma with tails of L 2 um, so the worst f0 error is 4.03% at ff_m40 before extraction.
     - Tails of L 4 to 8 um at the same W/L with gm/Id tables that reach those lengths, and vref chosen from 20 to 40 mV.
     - Built.
       The gm/Id tables reach L 4 and 8 um, and tests/test_gmid.py holds them to ngspice operating points at L 8 um (nmos) and L 4 um (pmos).
       The search tries tails of L 4 and 8 um at gm/Id 10 and 12 and chooses L 4 um at gm/Id 10, in four units of 3.64 um for the master.
       The matching term is 0.63 to 1.47% for the tails alone and 1.22 to 3.04% in f0 at 3 sigma, and the worst f0 error is 3.98% at ff_m40, within the 4% that leaves 1% of the row for extraction.
       The row mirror_sigma_tails_sizing holds the Monte Carlo of the extracted mirror_tails at that size (40 samples at tt_27) to 0.94 of the sizing's predicted 1.02%.
       vref is 20 mV, where compression at ff_m40 is 1.94% against 7.63% at 40 mV (doc/sizing.md, vref at ff_m40), and tests/test_sizing_checks.py holds the compression to a DC sweep of the pair on a kit tail (1.858% against 1.899%).
       The plan's first 1% budget for matching alone is no longer a check, since the plan now counts matching in the whole f0 budget.
   * - 20
     - At ss_125 every device keeps 50 mV of margin only while vcm stays within 25 mV of 0.657 V.
     - The vcm string, its buffer and every CMFB loop carry an accuracy budget against that window, and the Gm cell's saturation test runs at the window's ends.
     - Gm cell built, vcm chain not built yet.
       The gm_cell bench runs its saturation cases at vcm 20 mV either side of 0.593 V, the allowance doc/gm_cell.md gives the vcm chain, and the CMFB loop's error is held to 10 mV by rows cmfb_offset and cmfb_start_final.
       Rows gm_cell_margin and cmfb_offset are unmet and on signoff/pending, and unbuilt:cell:bias:vcm_vref stays.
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
     - Built.
       doc/sizing.md says in its predictions that the node gain is a lower bound, and the choice holds that bound at 100 or more (115 at ss_125).
       The gm_cell bench prints the extracted gain over the sizing's single-cell gain at the same current: 1.24 to 1.47, so the bound holds (gm_cell_gain_ratio; tests/test_gm_cell_op.py).
   * - 23
     - The folding node's pole near 95 MHz lags each integrator by 5.5 to 6.7 degrees at 10 MHz, which takes Q to 3.2 to 4.0.
     - Short cascodes and folding devices at high current density, and a phase lead from a triode MOS in series with each Cintg half where the pole can't pass about 1 GHz.
       The sizing code carries the pole and the lead in Q and f0.
     - Built in the sizing, cell not built yet.
       f0 and Q come from the roots of the biquad's characteristic polynomial with each stack's folding-node pole and the lead.
       Folding sources and PMOS cascodes of L 0.5 um at gm/Id 8 and 12 put the pole at 232 to 293 MHz, and a triode sg13_lv_pmos of 34 um at the cascode's length and vgs cancels integrator 1's lag at tt.
       The lag stays within -0.21 to +0.11 degrees for both integrators at every corner and Q at 3 sigma within 1.937 to 2.058.
       With the first stack lengths the lead left 2.3 degrees at other corners and Q fell to 1.66, so the search refuses those (sizing/attempts.md).
       test_q_with_a_pole_against_the_lecture_hand_value, test_a_lead_on_the_pole_gives_back_the_ideal_biquad, test_the_lag_against_the_arctangent and test_the_chosen_lead_holds_the_lag_at_tt hold the model, and test_fold_pole_against_an_ac_run in tests/test_sizing_checks.py puts the AC run's pole at 253 MHz against 259 MHz by hand at tt_27.
       Unmet on the extracted cell.
       The gm_phase bench (row gm_cell_lag) measures 1.8 to 8.7 degrees with the 34 um lead and 2.7 to 11.6 without, and the shared stack 1.5 to 2.0 degrees at the nominal tail (row gm_cell_x3_lag). On the schematic the lead held 0.08 to 0.50 degrees.
       The folding nodes carry 42 to 50 fF of wiring beside about 29 fF of devices, so the extracted pole is 97 MHz at tt_27 against 261 MHz by hand. Both rows are on signoff/pending, and doc/gm_cell.md records a lead of 8 um that cancels the lag at the nominal tail but not at 0.4 times.
       The extracted filter (gmc_filter bench, row gmc_filter_q) holds Q at 1.876 to 1.990 at every corner, at the tail scale for 10 MHz, with the 34 um leads on both integrators. The integrator alone leads by 0.4 to 6.9 degrees with them (row gmc_integrator_lag, on signoff/pending).
       With M3 doubled the filter's Q falls to 1.59 to 1.63, and the fault m3_doubled fails the q row at every corner.
   * - 24
     - One replica cell as error amplifier has a gain of 310 at ss_125, so holding vtune needs 1.7 mV at its input, 8.5% of f0 at vref of 20 mV, and an auto-zero that resets its output dumps its charge onto the loop state.
     - The error amplifier is its own amplifier with at least 80 dB at every corner, auto-zeroed on the input side, and the sizing code carries vtune/(A vref) and the switches' charge.
     - Built in the sizing, amplifier not built yet.
       The gain of 80 dB is an input. vtune/(A vref) enters f0 as -0.05 to -0.25% over the corners, and in the loop model it leaks the loop filter so that the loop settles with that input error.
       The auto-zero residue is the amplifier's offset after cancellation in the loop offset, and the switches' charge the plan's 0.1 mV allowance.
       test_the_error_amplifier_term_against_a_hand_value, test_the_loop_settles_with_the_error_amplifier_input_error and test_a_finite_amplifier_gain_leaks_the_integrator hold them.
       The amplifier itself is pending under unbuilt:cell:error_amp.
   * - 25
     - vcm as I R from the reference current spreads 20% or more over corners, against a window of 0.633 to 0.682 V at ss_125.
     - The string runs across the supply, so vcm and vref are ratios of VDD.
     - Not built yet.
       Pending row unbuilt:cell:bias:vcm_vref.
   * - 26
     - The capacitor targets do not hold: at N = 4 C1 is 43 units, and the caps come to 20,000 to 24,500 um2 against 14,300.
     - N = 2 as a sizing choice with a 0.25 ns edge budget, C1 with one fractional unit, and targets from drawn figures.
     - Built in the sizing.
       The search tries N of 2 and 4 and chooses 2, with a T2 edge term of 0.5%.
       C1 is 7.5 units, the half unit a smaller square of the same MIM. Whole units alone would step f0 at tt by 12.5% and leave +5.6% there; in tenths of a unit the step is 1.33% and the residue +0.02%, which stays in every corner's nominal error.
       Drawn, the capacitors take 11,432 um2.
       test_c1_with_a_part_unit_against_the_kit_terms and test_the_t2_edge_against_n hold the terms.
       The array generator does not draw the part unit yet; the area counts one more site for it, and the master's C1 array will need it (unbuilt:cell:master).
   * - 27
     - The transistor targets do not hold: the block comes to about 48,000 um2 at Cintg 12 and 37,500 um2 at Cintg 8.
     - Each group's length is a sizing choice by drawn area, with long L only for the tails that set f0.
     - Built in the sizing.
       Each stack group has its own length and gm/Id at ss_125, and the search tries the sets of sizing/inputs.toml. Only the tails are long.
       Cintg 4 at N 2 with tails of L 4 um meets every check at 28,311 um2; tails of L 8 um take 31,879 um2 or more, and Cintg 8 takes 34,977 um2 or more (doc/sizing.md, Candidates).
       The tests of findings 17 and 18 hold the counts.

Cases from the review of the drawn filter
-----------------------------------------

The review of the drawn Gm cell, integrator and filter raised six more cases (28 to 33).
Cases 28 to 32 go with the cascode bias loops and the region placer, which are not built yet, and their rows stand on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 3 32 35 30

   * - No.
     - Case
     - Rule for the part
     - Status
   * - 33
     - CI misses its 60 minutes on 2 cores: an earlier record gives 3,927 s at 073173b, and our own 2-core run of that commit took 2,796 s, of which pytest took 925 s and signoff's spec and faults checks 1,145 and 556 s.
     - The tests simulate only where they hold a simulation against a hand value at one point and read committed logs elsewhere, within 10 minutes on 2 cores.
       The benches run only the analyses and points their figures read, and signoff's whole run stays within 30 minutes on 2 cores.
     - Built.
       On 2 cores CI took 1,544 s at a60e2a3, pytest 465 s and signoff 889 s, with the same verdict and pending rows (doc/ci_timing.md).
       tests/test_rework_figures.py holds every row's figures at 073173b to the reworked benches, on the same extractions and in a fresh sign-off.

Checks that extraction can't make
---------------------------------

Extraction sees only R and C, so a missing guard ring, a missing dummy or a broken centroid passes every bench.
The layout check (doc/layout_check.md) reads each GDS against the cell's committed intent file and fails on any of the three.
It runs on every primitive in CI, and the planted fault dummy_removed, which drops one end dummy from the pair generator, makes it fail.
The kit's KLayout LVS deck runs in deep mode on every primitive as ``make klvs``, next to signoff's Magic and netgen LVS, and every cell matches.
The planted fault mim_spacing_cut draws two units of the MIM arrays 0.5 um apart, and the kit's DRC deck fails it on MIM.b.
