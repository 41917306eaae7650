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
- Sites sit on a 12 um pitch. The pitch is set by the TopMetal2 lines at 2 um width and space, not by the 1.72 um that MIM, Metal5 and TopMetal1 need.
- Every unit inside the ring has a TopMetal2 line of each top-plate net over it and a Metal4 line of each bottom-plate net under it. A unit reaches its own two lines through TopVia2 and Via4, so every unit of a capacitor sees the same wiring. The dummies' line runs between the capacitors' lines, and every other column and row is mirrored, so that no two capacitors' lines are neighbours.
- The ring's own rows and columns carry only the dummies' line. A capacitor's line along the array's edge coupled to its other plate's wiring beyond the edge and moved C3a against C3b by 0.17% before we took it away.
- Top-plate lines end on TopMetal1 buses above the array, bottom-plate lines on Metal5 buses to its left. The dummies' two buses are joined by TopVia1 and reach the guard ring through a via stack.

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

## Testbench

benches/cap.sp runs an AC analysis at 1 MHz on the extracted arrays. Each capacitor is measured in a copy of its array of its own, driven on its top plate with its bottom plate held at 0 V by a sense source, so no other capacitor's coupling reaches the sense source. Both plates of a capacitor driven together give each plate's capacitance to every other net. puddle.measure.cap_ratio turns these into the printed figures.

| figure | tt_27 | other corners |
| --- | --- | --- |
| cap_ratio_error_pct_c1_cintg, C1/Cintg against 22/7 | +0.068% | +0.076% at ff_m40 |
| cap_ratio_error_pct_c3, C3a/C3b against 1 | +0.012% | +0.013% at ff_m40 |
| cap_unit_ff_c1, one unit of C1 | 152.69 fF | 137.66 fF at ff_m40, 167.75 fF at ss_125 |
| top plate of C1, of Cintg, to every other net | 3.7%, 10.1% | |
| bottom plate of C1, of Cintg | 7.1%, 17.6% | |
| C1's top plate into Cintg's plates, over Cintg | 3.5% | 3.8% at ff_m40 |

These come from signoff run signoff/puddle.toml on the commit that adds the arrays. Both ratio rows hold the error to 0.2%. doc/cap.png shows the ratio errors at every corner and the plate figures at tt_27.

The kit's model gives a unit 1.5 fF/um2 over 100 um2 and 40 aF/um along its perimeter, counted on both pairs of sides, which is 151.6 fF at tt. The extracted unit is 0.7% above it, which is the coupling of its own plates' wiring. A test holds the simulated unit to this hand value within 1.5%.

## Mismatch

The kit's mismatch section scales every cap_cmim unit by a draw of its own, with a sigma of 0.01 over the square root of the unit's area in um2, so 0.1% for a 10 um unit. benches/cap.sp takes each capacitor from a copy of its own, which would mix draws of different arrays, so benches/cap_sigma.sp takes both capacitors of a ratio from one instance. A first AC run drives the first capacitor's top plate and a second run the other's, each sensed on its bottom plate. puddle.measure.cap_sigma divides the ratio error by the kit's sigma of the ratio, the unit's sigma times sqrt(1/n1 + 1/n2), with the unit and the counts read from the cell.

| figure | kit sigma of the ratio | sigma of the error over 40 samples | row, 0.7 to 1.2 |
| --- | --- | --- | --- |
| cap_sigma_ratio_c1_cintg, C1/Cintg | 0.0434% | 0.0420% | 0.969 |
| cap_sigma_ratio_c3, C3a/C3b | 0.100% | 0.100% | 1.003 |

These come from signoff sim signoff/puddle.toml cap_sigma --corner tt_27 --samples 40 on the commit that adds the bench. The wiring's share of each capacitor carries no draw, which lowers the expected row by 0.7% for C1/Cintg and 0.6% for C3a/C3b. Forty samples estimate a sigma to about 11%.

- Every unit draws apart in ngspice 45. In sample 1 of the run above, C1's 22 units lie between 0.9986 and 1.0014 of nominal, and the shift of C1 is the sum of its units' shifts. A test holds this on the schematic netlists.
- The sigma is taken about the mean, so the systematic error of the nominal run, +0.068% for C1/Cintg, does not enter.

## Limits and hazards

- A floating capacitor is drawn in one orientation. Anti-parallel halves are two capacitors of the array, such as cia and cib, whose ports the level above joins crosswise. Halves of two capacitors in one array would need a 14 um unit.
- Capacitors of one array couple to each other by a few percent, since every unit carries every line. Keep a switched capacitor and a continuous-time one apart, or measure the feedthrough on the shared array.
- The plates' parasitics are not equal. The bottom plate carries about twice the top plate's, and a small capacitor carries a larger share, since every line runs the full array.
- The arrays take 1.6 to 2.2 times the area per unit that the plan assumed, mostly in the dummy ring and the buses.
