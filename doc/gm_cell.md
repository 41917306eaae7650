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
