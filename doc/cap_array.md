# MIM unit arrays

## Design

The cap_array generator draws every capacitor of a matched set from one unit, the kit's cap_cmim, 10 um square, in a common-centroid array with a ring of dummy units and a ptap guard ring. The parameters name each capacitor and its count of units.

```
generator = "cap_array"
unit_um = 10.0
capacitors = [{name = "c1", units = 22}, {name = "cintg", units = 7}]
```

- Every capacitor is point symmetric about the array's centre, so all centroids fall on it. At most one count may be odd, and that capacitor takes the centre site.
- The inner grid is the smallest that holds the units, no more than twice as wide as tall. Pairs of sites mirrored through the centre are handed out nearest first and in proportion to the counts, so each capacitor spreads over the array. Spare inner sites at the corners hold dummies.
- Sites sit on a 12 um pitch. The pitch is set by the TopMetal2 lines at 2 um width and space, not by the 1.8 um that MIM, Metal5 and TopMetal1 need.
- Every unit inside the ring has a TopMetal2 line of each top-plate net over it and a Metal4 line of each bottom-plate net under it. A unit reaches its own two lines through TopVia2 and Via4, so every unit of a capacitor sees the same wiring. The dummies' line runs between the capacitors' lines, and every other column and row is mirrored, so that no two capacitors' lines are neighbours.
- The ring's own rows and columns carry only the dummies' line. A capacitor's line along the array's edge coupled to its other plate's wiring beyond the edge and moved C3a against C3b by 0.17% before we took it away.
- Top-plate lines end on TopMetal1 buses above the array, bottom-plate lines on Metal5 buses to its left. The dummies' two buses are joined by TopVia1 and reach the guard ring through a via stack.
- With `dummy_ring = "half"` each dummy of the ring is the inner half of a full one: half a unit wide in the left and right columns, half a unit tall in the bottom and top rows, half in both at the corners. Its inner edge stays one gap (pitch less side) from the inner units, so every inner unit keeps the neighbourhood it has in the full ring. The dummies' line runs along the middle of each half dummy, and the lines and buses follow the smaller array. The default is `"full"`, and a unit whose half is off the 5 nm grid is refused.

| port | layer | what it is |
| --- | --- | --- |
| NAMEp | TopMetal1 | top plates of capacitor NAME (the kit's PLUS) |
| NAMEn | Metal5 | bottom plates of capacitor NAME (the kit's MINUS) |
| b | Metal1, Metal5, TopMetal1 | both plates of every dummy, and the guard ring |

A 10 um unit carries the lines of two capacitors and the dummies. Three capacitors need a unit of at least 14 um.

## Cells

| cell | capacitors | sites | area (um2) |
| --- | --- | --- | --- |
| cap_c1_cintg | C1 22 units, Cintg 7 units, a 5 by 7 grid with 6 inner dummies | 63 | 11,887 |
| cap_c3 | C3a 2 units, C3b 2 units, cross-coupled | 16 | 3,809 |
| cap_c1_cintg_half | as cap_c1_cintg, with the half dummy ring | 63 | 9,793 |

## Testbench

benches/cap.sp runs an AC analysis at 1 MHz on the extracted arrays. Each capacitor is measured in a copy of its array of its own, driven on its top plate with its bottom plate held at 0 V by a sense source, so no other capacitor's coupling reaches the sense source. Both plates of a capacitor driven together give each plate's capacitance to every other net. puddle.measure.cap_ratio turns these into the printed figures. cap_c1_cintg and cap_c1_cintg_half hold capacitors of the same names, so the log and the figures name each capacitor by its array and its own name, as cap_ff_c1_cintg_c1.

| figure | tt_27 | other corners |
| --- | --- | --- |
| cap_ratio_error_pct_c1_cintg, C1/Cintg against 22/7 | +0.068% | +0.076% at ff_m40 |
| cap_ratio_error_pct_c1_cintg_half, the same with the half ring | +0.068% | +0.076% at ff_m40 |
| cap_ratio_error_pct_c3, C3a/C3b against 1 | +0.012% | +0.013% at ff_m40 |
| cap_unit_ff_c1_cintg_c1, one unit of C1 | 152.69 fF | 137.66 fF at ff_m40, 167.75 fF at ss_125 |
| top plate of C1, of Cintg, to every other net | 3.7%, 10.1% | |
| bottom plate of C1, of Cintg | 7.1%, 17.6% | |
| C1's top plate into Cintg's plates, over Cintg | 3.5% | 3.8% at ff_m40 |

These come from `signoff sim signoff/puddle.toml cap` (signoff 1.6c) at every corner on the commit that adds the half ring. Its full-ring figures are those that signoff run signoff/puddle.toml gave on the commit that adds the arrays. The three ratio rows hold the error to 0.2%. doc/cap.png shows the ratio errors at every corner and the plate figures at tt_27.

The kit's model gives a unit 1.5 fF/um2 over 100 um2 and 40 aF/um along its perimeter, which is 151.6 fF at tt. The extracted unit is 0.7% above it, which is the coupling of its own plates' wiring. A test holds the simulated unit to this hand value within 1.5%.

## Full and half dummy ring

The half ring leaves C1 and Cintg where they are, within 0.001 fF at tt, since every inner unit keeps its neighbours. It takes 18% off the cell's area, and 5 to 8% off each plate's capacitance to every other net, since every capacitor's lines cross the ring and are shorter over the half one.

| figure at tt_27 | full ring | half ring |
| --- | --- | --- |
| area (um2) | 11,887 | 9,793 |
| C1/Cintg against 22/7 | +0.0683% | +0.0683% |
| top plate of C1, of Cintg, to every other net | 3.75%, 10.12% | 3.50%, 9.34% |
| bottom plate of C1, of Cintg | 7.14%, 17.62% | 6.75%, 16.38% |
| C1's top plate into Cintg's plates, over Cintg | 3.47% | 3.40% |

Across the corners the plate figures move with the unit's value, from 0.91 of these at ss_125 to 1.11 at ff_m40, in both rings. The figures come from the same runs as those of the testbench.

## Capacitors without dummies

Only Cintg and C1 set f0 through a ratio. C2 sets a loop pole, C3a and C3b turn common-mode injection into a small differential error and the loop filter sets the loop gain, so these are drawn without dummies. Each takes its value in fF at tt, and the generator draws the square cap_cmim nearest that value on the kit's 5 nm grid, from the kit's area and perimeter terms.

```
generator = "mim_plain"
capacitance_ff = 909.6
```

- mim_plain draws one square unit in a ptap guard ring 1 um clear of its metal. The top plate is labelled on its TopMetal1 and the bottom plate on the bare Metal5 rim left of the MIM.
- mim_pair draws two equal capacitors, each two units of half its value, in a 2 by 2 square with A on one diagonal and B on the other, in a ptap guard ring. Units stand as close as MIM, Metal5 and TopMetal1 allow, 1.8 um for 10 um units. There the bottom plates, 11.2 um wide, are 0.6 um apart, the kit's Metal5 space beside a line wider than 10 um (Mn.f).
- The pair's wiring is one corner turned four times. Over and under the bottom-left unit, which is A's, runs B's corner: a TopMetal2 track and a Metal4 track up the left edge to B's unit above, and a second pair along the bottom, one track further in, to B's unit on the right. A's own tracks from its other units end on this unit through TopVia2 and Via4 beyond B's, so A's plates carry A across B's corner. The cell is this corner turned by 0, 90, 180 and 270 degrees about its middle, each turn swapping A and B, so each capacitor sees the other's wiring exactly as the other sees its own.
- The tracks are 2 um wide at 2 um space. A pad's TopMetal1 is filled out to the MIM's edge where the kit's plate stops short of it.

A value is refused before anything is written when it is negative or not finite, when a unit would be under the kit's cmim_minC or its side under cmim_minLW, or when a unit is over cmim_maxC. A unit must also be at least 2.4 um square, about 9 fF, since below that the kit's PCell holds one row of Vmim and draws its TopMetal1 narrower than TM1.a. The pair's unit must be at least 9.9 um square to carry two tracks, two spaces and a pad, so a pair capacitor is at least about 297 fF.

| port | layer | what it is |
| --- | --- | --- |
| p, n | TopMetal1, Metal5 | mim_plain's top and bottom plate |
| ap, an | TopMetal2, Metal4 | top and bottom plates of A, on its tracks along the top edge |
| bp, bn | TopMetal2, Metal4 | top and bottom plates of B, on its tracks up the left edge |
| b | Metal1 | the guard ring |

| cell | capacitors | drawn | area (um2) |
| --- | --- | --- | --- |
| mim_c2 | C2, 606.4 fF, 4 units of the sizing | 20.055 um square, 606.51 fF at tt | 580 |
| mim_lf | loop filter, 151.6 fF, 1 unit | 10 um square, 151.60 fF | 197 |
| mim_c3 | C3a and C3b, 303.2 fF each, 2 units each | four 10 um units | 667 |

benches/mim.sp measures each capacitor as benches/cap.sp does, and places next to it a bare kit cap_cmim of its drawn size, or two for a pair, so that ngspice gives the model's value at the same corner. puddle.measure.mim_value prints the extracted value over that reference, whose excess over 1 is the wiring's share. Rows hold it between 0.98 and 1.02, and C3a/C3b to 0.2%. A test holds the simulated bare units to the hand value from the kit's terms within 0.1%.

| figure | tt_27 | ff_m40 | ss_125 |
| --- | --- | --- | --- |
| mim_value_c2, extracted C2 over the bare unit | 1.0027 | 1.0030 | 1.0025 |
| mim_value_lf | 1.0054 | 1.0060 | 1.0049 |
| mim_value_c3a, mim_value_c3b | 1.0061 | 1.0067 | 1.0055 |
| mim_ratio_error_pct_c3, C3a/C3b against 1 | 0 | 0 | 0 |
| top and bottom plate of C2 to every other net | 0.48%, 0.99% | 0.53%, 1.10% | 0.44%, 0.90% |
| top and bottom plate of the loop filter | 0.96%, 1.56% | 1.06%, 1.73% | 0.87%, 1.42% |
| top and bottom plate of C3a, and of C3b | 4.17%, 7.74% | 4.62%, 8.58% | 3.79%, 7.04% |
| C3a's top plate into C3b's plates, over C3b | 3.21% | 3.57% | 2.93% |

sf_27 and fs_27 give the tt_27 figures. They come from signoff run signoff/puddle.toml (signoff 1.6c) on the commit that sets the pair's plates 0.6 um apart, which repeats the C2 and loop filter figures of the commit that resizes them to the sizing's values. doc/mim.png draws the value rows at every corner from that run. The turned wiring makes the extracted C3a and C3b equal to the last digit that ngspice prints.

## Area

Area is the cell's own, ring and guard ring included, over the capacitance it holds at tt.

| cell kind | cell | um2 per fF | um2 per 151.6 fF |
| --- | --- | --- | --- |
| bare cap_cmim, 10 um | | 0.66 | 100 |
| array, full dummy ring | cap_c1_cintg | 2.70 | 410 |
| array, half dummy ring | cap_c1_cintg_half | 2.23 | 338 |
| array, 2 by 2 in a full ring | cap_c3 | 6.28 | 952 |
| pair without dummies | mim_c3 | 1.10 | 167 |
| one capacitor | mim_c2 | 0.96 | 145 |
| one capacitor | mim_lf | 1.30 | 197 |

The cell areas are signoff's CELL.area_um2 from `signoff run signoff/puddle.toml --only drc,lvs,pex` on the commit that adds the cells, for mim_c2 and mim_lf from signoff run signoff/puddle.toml on the commit that resizes them, and for mim_c3 from the run on the commit that sets its plates 0.6 um apart. A small capacitor pays more for its ring.

## Mismatch

The kit's mismatch section scales every cap_cmim unit by a draw of its own, with a sigma of 0.01 over the square root of the unit's area in um2, so 0.1% for a 10 um unit. benches/cap.sp takes each capacitor from a copy of its own, which would mix draws of different arrays, so benches/cap_sigma.sp takes both capacitors of a ratio from one instance. A first AC run drives the first capacitor's top plate and a second run the other's, each sensed on its bottom plate. puddle.measure.cap_sigma divides the ratio error by the kit's sigma of the ratio, the unit's sigma times sqrt(1/n1 + 1/n2), with the unit and the counts read from the cell.

| figure | kit sigma of the ratio | sigma of the error over 40 samples | row, 0.7 to 1.2 |
| --- | --- | --- | --- |
| cap_sigma_ratio_c1_cintg, C1/Cintg | 0.0434% | 0.0420% | 0.969 |
| cap_sigma_ratio_c1_cintg_half, C1/Cintg with the half ring | 0.0434% | 0.0475% | 1.095 |
| cap_sigma_ratio_c3, C3a/C3b of the array | 0.100% | 0.0965% | 0.965 |
| cap_sigma_ratio_mim_c3, C3a/C3b of the pair without dummies | 0.100% | 0.0918% | 0.918 |

These come from signoff run signoff/puddle.toml on the commit that sets the pair's plates 0.6 um apart, which repeats the three array rows of the commit that adds the half-ring and pair rows. doc/cap_sigma.png draws each ratio's 40 errors from the same run against the kit's sigma. A sample's draws follow the order of the deck's instances, so adding the two cells moved the C3a/C3b figure of cap_c3 from 1.003 to 0.965 on the same seeds. The wiring's share of each capacitor carries no draw, which lowers the expected row by 0.7% for C1/Cintg and 0.6% for C3a/C3b. Forty samples estimate a sigma to about 11%.

- Every unit draws apart in ngspice 45. In sample 1 of the run above, C1's 22 units lie between 0.9986 and 1.0014 of nominal, and the shift of C1 is the sum of its units' shifts. A test holds this on the schematic netlists.
- The sigma is taken about the mean, so the systematic error of the nominal run, +0.068% for C1/Cintg, does not enter.

## Limits and hazards

- A floating capacitor is drawn in one orientation. Anti-parallel halves are two capacitors of the array, such as cia and cib, whose ports the level above joins crosswise. Halves of two capacitors in one array would need a 14 um unit.
- Capacitors of one array couple to each other by a few percent, since every unit carries every line. Keep a switched capacitor and a continuous-time one apart, or measure the feedthrough on the shared array.
- The plates' parasitics are not equal. The bottom plate carries about twice the top plate's, and a small capacitor carries a larger share, since every line runs the full array.
- The arrays take 1.6 to 2.2 times the area per unit that the plan assumed, mostly in the dummy ring and the buses.
- Only 10 um array units have been through DRC. At 6 and 14 um the kit's plate stops more than 50 nm inside the MIM, and the TopVia2 of a line at the unit's edge fails TV2.c, in the full ring and the half one alike. We found this in scratch probes of 6 um and 14 um arrays.
- The pair's tracks run over and under the other capacitor's plates, so C3a and C3b couple by 3.2%, against 2.9% in cap_c3.
- The guard ring spreads its contacts from its own corners, so its contacts are the one layer of mim_c3 that a quarter turn does not map onto itself. They carry b only.

## MOS capacitor

The integrators' CMFB loops need a small grounded load on each output. It sets no ratio, so we draw it as the gate capacitance of sg13_lv_nmos, at about 12 fF/um2 in inversion against 1.5 fF/um2 for a MIM unit. The mos_cap generator takes the value asked at one gate voltage and the finger size.

```
generator = "mos_cap"
capacitance_ff = 303.2
vg_v = 0.593
unit_w_um = 6.6
unit_l_um = 2.0
```

- The generator reads Cgg per um of width from the committed gm/Id tables at tt_27, vsb 0, the lowest vds of 0.05 V, vg_v and the finger's length, which must be one of the table's lengths. It draws the least count of fingers whose capacitance reaches the value.
- Each finger is one finger of the kit's nmos PCell. Source, drain and bulk of every finger are on b and every gate on g. There are no dummies.
- Fingers stand in rows of up to 8 at the diffusion's width plus 0.3 um. Rows fill bottom up, and only the top one may be short. Eight rows hold the largest count, 64 fingers.
- A Metal1 bulk bar runs under each row and into the ring on both sides, and the source and drain stripes drop into it. The gate heads join a Metal2 bar through Via1, and a Metal2 strap over the first column joins the rows' bars.
- A closed ptap guard ring, 0.36 um wide and 0.5 um clear of everything inside it, is labelled b. A row of 8 fingers of the longest table length is about 25 um wide, so every point stays within LU.b of the ring at any count of rows.
- A value that needs no finger (zero, or under half of one), a negative or non-finite value, a finger off the 10 nm grid, under 0.3 um wide or under the kit's least length, a length the tables don't hold, a vg_v outside the tables and a count over 64 are refused before anything is written.

| port | layer | what it is |
| --- | --- | --- |
| g | Metal2 | every gate |
| b | Metal1 | every source, drain and bulk, and the guard ring |

### Cell

mos_cap_cm is the common-mode load that the sizing gives as 2 MIM units a side, 303.2 fF at its vcm of 0.593 V. We take L = 2 um, since a finger's stripes and gap cost the same area at any length, and series resistance is of no concern at 10 MHz. One finger would need 13.0 um of width, over the kit's 10 um, so we use two fingers of 6.6 um. The table gives them 307.8 fF at tt_27, 1.5% over the value. Fingers of 6.4 um would need a third at this vcm.

| cell | fingers | outline (um) | area (um2) | area per fF asked (um2) | wiring (fF) |
| --- | --- | --- | --- | --- | --- |
| mos_cap_cm | 2 of 6.6 um by 2 um, one row | 7.48 by 9.41 | 70.39 | 0.232 | 4.75 |

An integrator's two loads, one on each output, take 141 um2, and the sizing now counts them so (Sizing, section Area) where it first held a 3,809 um2 MIM array for them. The cell passes DRC, LVS and PEX in signoff run signoff/puddle.toml on the commit that resizes it, and the kit's KLayout LVS.

### Testbench

benches/mos_cap.sp drives the extracted cell's gate with b at 0 V. At each DC gate voltage from 0 to 1.2 V in 25 mV steps it runs an AC point at 1 MHz and takes the capacitance from the gate current, then runs one more at vcm. It prints the capacitance at 0 V, 0.3 V, vcm and 1.2 V, and writes the curve to mos_cap_cv_cm.txt in the run's folder. puddle.measure.mos_cap_cv prints the capacitance at vcm over the value asked, which the row mos_cap_value holds within 0.8 to 1.2 at every corner.

| corner | C at 0 V (fF) | C at 0.3 V (fF) | C at vcm (fF) | C at 1.2 V (fF) | C at vcm over the value |
| --- | --- | --- | --- | --- | --- |
| tt_27 | 55.4 | 236.7 | 309.6 | 335.8 | 1.021 |
| ss_125 | 60.1 | 232.6 | 291.9 | 319.8 | 0.963 |
| ff_m40 | 54.9 | 256.2 | 328.8 | 351.7 | 1.084 |
| sf_27 | 55.0 | 219.9 | 302.9 | 330.0 | 0.999 |
| fs_27 | 55.9 | 251.3 | 316.4 | 341.8 | 1.043 |

These come from signoff run signoff/puddle.toml on the commit that resizes the cell to the sizing's vcm, and doc/mos_cap.png draws the five curves of the same run.

The kit's oxide thickness of 2.2404 nm gives 15.41 fF/um2, so the 26.4 um2 of drawn gate would be 406.9 fF. The simulated 309.6 fF at tt_27 is 0.76 of that, and 335.8 fF at 1.2 V is 0.83. The inversion charge's depth and the poly gate's depletion act as about half a nanometre more oxide, and at vcm the channel is only some 0.38 V over its threshold. A test holds the ratio at vcm within 0.7 to 0.9.

### Limits and hazards

- The capacitance follows the gate voltage. At tt_27 it is 3.9% lower 0.1 V below vcm and 2.6% higher 0.1 V above it, and it falls to under a fifth of it at 0 V. Keep the load's node near vcm.
- The value spreads from 0.96 to 1.08 of the asked value over the corners, less than a MIM unit's spread over the same corners in the arrays' Testbench section.
- b is the substrate through the ring, so the load is grounded. It can't be used as a floating capacitor.
