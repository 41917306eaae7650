# Gm-C integrator and filter

## Design

gmc_integrator is the slave's integrator: one Gm cell driving a floating Cintg. gmc_filter is the terminated two-integrator loop of EE247 Lecture 6 (sections "Terminated Gm-C Integrator" and the second-order Gm-C filter). Both are drawn from the primitives by the Gm cell's generators, at the sizes of sizing/sizes.toml.

- The integrator's Gm cell has one pair of 4 units a side, the slave's, and its stack is the master's gm_cell stack with every mirrored group doubled, so it runs at the master's current density.
- Cintg is 4 units of 10 um in one array with a half-width dummy ring, drawn as two anti-parallel halves of 2. Each output carries the top plate of one half and the bottom plate of the other, so both outputs see the same plate parasitics.
- Each half's top plate sits behind a lead device, 8 fingers of sg13_lv_pmos 4.25 by 0.5 um in one cascode row, whose gate is the port lead_g. Their n-well is at vdd.
- Each output has a MOS gate capacitor of 303.2 fF at vcm to vss for the CMFB (Integrator building blocks, Figure 3.19). The CMFB senses the integrator's own outputs.
- In the filter, integrator 1 is the shared stack of gm_cell_x3, Gm1, Gm4 and M3 at 4, 4 and 2 units a side on tails of 8, 8 and 4, with its own Cintg, CM loads and leads. Integrator 2 is the integrator above. W1/W3 = W10/W11 = 2 sets Q.

| pair | inputs | drives |
| --- | --- | --- |
| Gm1 | inp, inn | integrator 1, bp_p and bp_n |
| M3 | bp_n, bp_p, crossed, so it loads the node as 1/gm3 | integrator 1 |
| Gm2 | bp_p, bp_n | integrator 2, outp and outn |
| Gm4 | outn, outp, crossed, so it feeds back negatively | integrator 1 |

Every Gm is non-inverting from its inp to its outp, so the lowpass gain at DC is gm1/gm4, about 1.

## Ports

| port | gmc_integrator | gmc_filter |
| --- | --- | --- |
| inp, inn | input | input |
| outp, outn | output | lowpass output |
| bp_p, bp_n | | integrator 1's output |
| vcm | CMFB reference | CMFB reference of both integrators |
| itail, ifold, isink, icmfb | reference currents into the stack's diodes | i1_ and i2_ for each integrator |
| vcp, vcn | cascode gates | cascode gates of both stacks |
| lead_g | gate of the lead devices, held v(fold_ref) - v(vcp) below the mean of outp and outn | gate of all four halves' lead devices, held v(i1_fold_ref) - v(vcp) below the mean of outp, outn, bp_p and bp_n |
| vdd, vss | supplies | supplies |

The bias block will drive the reference currents, vcp, vcn and lead_g. Both stacks run their folding references and sinks at one current density, so one vcp and one vcn serve them. lead_g's drop is the folding reference cascode's source-gate voltage, not the signal cascodes' on fold_p and fold_n. Q depends on it, so the bias block must hold lead_g as the table gives.

The figures hold with the outputs unloaded. A load on outp and outn adds to integrator 2's capacitance, and one on bp_p and bp_n to integrator 1's. Either moves f0 and Q where the master can't see it, so a following stage must be buffered.

## Layout

The Gm cell's generator places every primitive in two columns beside a Metal3 channel. It now takes the MIM array and the MOS capacitors as blocks. The array's TopMetal1 and Metal5 buses run out past its ring to stacks of vias down to Metal2, and the array stands in the left column, whose stubs run right to the channel. Every net is labelled on Metal2.

| cell | outline (um2) | DRC, LVS, PEX in signoff | make klvs | layout check |
| --- | --- | --- | --- | --- |
| gmc_integrator | 12,056 | pass | match | pass, 15 groups |
| gmc_filter | 57,439 | pass | match | pass, 32 groups |

The channel takes most of the filter's outline, which is 1.4 times the whole block's limit of 40,000 um2 on its own. A placement that keeps each stack's blocks together is needed before the block is laid out.

## Testbenches

| bench | deck, post | what it runs |
| --- | --- | --- |
| gmc_integrator | benches/gmc_integrator.sp, puddle.measure.gmc_integrator | at 0.4, 1 and 2.5 times the tail, the AC gain's unity-gain frequency and the phase at 10 MHz; the differential capacitance at 10 MHz from a current driven into the outputs; gm1 with the outputs held through 10 nF |
| gmc_filter | benches/gmc_filter.sp, puddle.measure.gmc_filter | a search of four steps for the tail scale that puts f0 at 10 MHz; at the scale the last step gives, the lowpass response from 100 kHz to 100 MHz, the gm of each pair with its neighbours held, and a transient of three periods of 200 mVpp differential at f0/3 for HD3, read over its last period |

The deck reads f0 where the lowpass phase has fallen 90 degrees from its value at 100 kHz, and Q as the gain there over the gain at 100 kHz. The post fits the ideal lowpass biquad to the response up to 3 f0 and gives the largest difference in gain from the ideal biquad of the deck's f0, Q and passband gain. At each tail scale the benches set lead_g from an operating point as the Ports table gives it and hold it through the runs that follow. The servos, the nodesets and the reference sources are those of the Gm cell's benches.

## Limits

| row | limit | why |
| --- | --- | --- |
| gmc_integrator_unity | 0.75 to 1.33 | unity-gain frequency over gm1/(2 Cintg), a third either way, which catches a factor of 2 in either |
| gmc_integrator_lag | 0.5 degrees either way | the lag budget of Q |
| gmc_filter_f0 | 9.5 to 10.5 MHz | the f0_tuned row's limits |
| gmc_filter_q | 1.8 to 2.2 | the locked q row's limits, for the filter without its tuning loop |
| gmc_filter_tail | 0.4 to 2.5 | the range the tuning loop gives the tails |
| gmc_filter_deviation | 1 dB or less up to 3 f0 | |
| gmc_filter_hd3 | -40 dB or less, stretch | the hd3 row's limit |

## Results

From signoff run signoff/puddle.toml on the commit that adds the filter's HD3, extracted.

The integrator at the tail scales 0.4, 1 and 2.5:

| figure | tt_27 | ss_125 | ff_m40 | sf_27 | fs_27 |
| --- | --- | --- | --- | --- | --- |
| lag at 10 MHz (degrees) | -6.51, -1.82, -0.51 | -6.67, -2.06, -0.60 | -6.21, -1.63, -0.43 | -5.83, -1.67, -0.47 | -6.92, -1.94, -0.54 |
| unity-gain frequency over gm1/(2 Cintg) | 0.939, 0.910, 0.887 | 0.887, 0.865, 0.845 | 0.996, 0.960, 0.932 | 0.939, 0.912, 0.889 | 0.937, 0.908, 0.885 |

Cintg from the extracted netlist is 899 fF, of which 606 fF is MIM. The filter at the tail scale its deck found:

| figure | tt_27 | ss_125 | ff_m40 | sf_27 | fs_27 |
| --- | --- | --- | --- | --- | --- |
| tail scale for 10 MHz | 1.581 | 2.854 | 1.006 | 1.616 | 1.555 |
| the same over the sizing's predicted lock tail | 1.58 | 1.68 | 1.54 | 1.61 | 1.57 |
| f0 (MHz) | 9.9996 | 9.9997 | 9.9996 | 9.9997 | 9.9997 |
| Q | 1.961 | 1.990 | 1.876 | 1.973 | 1.950 |
| passband gain (dB) | -0.02 | -0.06 | -0.01 | -0.03 | -0.01 |
| deviation from the ideal biquad up to 3 f0 (dB) | 0.39 | 0.21 | 0.71 | 0.37 | 0.41 |
| HD3 at f0/3 (dB) | -27.0 | -35.3 | -23.5 | -27.1 | -26.9 |
| lowpass output common mode - vcm (mV) | 6.7 | 18.7 | 0.7 | 11.3 | 2.5 |

doc/gmc_filter.png plots the lowpass gains, their difference from the ideal biquad and the integrator's lag. benches/plot_gmc_filter.py drew it from the same run (`make plots`).

## Second figures

| figure | held against | result |
| --- | --- | --- |
| integrator unity-gain frequency | gm1/(2 Cintg), gm1 from the held run and Cintg from the extracted netlist | 0.845 to 0.996 |
| integrator capacitance | the netlist's MIM, wiring and CM loads, against the current-driven run | the run reads 0.94 to 1.18 times the netlist, more at the higher tails |
| filter f0 and Q | the ideal biquad fitted to the response by the post | f0 within 0.6%, Q 0.972 to 0.998 of the deck's |
| filter f0 and Q | sqrt(gm2 gm4)/(2 Cintg) and sqrt(gm2 gm4)/gm3 with the integrators' capacitances from the netlist | f0 0.81 to 0.92 of the hand value, Q 0.94 to 1.02 |
| HD3 | the post's FFT against a tone with a known third (tests/test_gmc.py) | within 0.2 dB |
| HD3 | design-review finding 9, about -34 dB at tt and -26 dB at ff_m40 at the sizing's current | 7 dB worse at tt and 2.5 dB worse at ff_m40, with the filter at 1.5 to 1.6 times that current |
| M3 doubled | the plan's Q of 1.5 to 1.6 | 1.59 to 1.63 at every corner in the fault's run, where the q row fails |

The netlist's capacitance leaves out the Gm cells' own device capacitance, so the measured f0 falls 8 to 19% under the hand value.

## Misses

- The filter needs 1.54 to 1.68 times the tail that the sizing predicts for lock, and 2.85 times at ss_125, past the tuning range of 2.5 (gmc_filter_tail, on signoff/pending). Each integrator carries 963 to 982 fF by the extracted netlist, where Cintg is 606 fF, and the Gm cells' devices add about 15% more. We have not compared this with the sizing's own count of the node capacitance.
- The lead devices over-compensate the integrator, a lead of 0.4 to 6.9 degrees at 10 MHz that is largest at 0.4 times the tail (gmc_integrator_lag, on signoff/pending). They were sized for integrator 1's stack, and their n-well sits at vdd where the Gm cell's benches tied each lead's bulk to its source. No run has told these two causes apart. The filter's Q holds within its row at every corner all the same.
- Gm1 has no rppd source degeneration, so HD3 misses the stretch row at every corner (unbuilt:cell:gmc_filter:gm1_degeneration on signoff/pending).
- The benches drive the reference currents from ideal sources, not through the project's own mirrors from one reference (unbuilt:cell:gmc_filter:reference_mirrors).
- The output common mode reaches 18.7 mV at ss_125, where the filter runs at 2.85 times the tail. The CMFB rows of the Gm cell carry the same error.
- The filter's outline is 57,439 um2.
