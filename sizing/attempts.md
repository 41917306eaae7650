## Attempts

Each attempt is a run of `python -m puddle.sizing` over the grid named. Attempts 2 and 3 ran the sizing code of this change before its last grid was set, so their tables are not committed; the figures below are copied from their output.

### Attempt 1

The sizing committed before the area was drawn (doc/sizing.md at 88db82f). Every capacitor was a unit array with a full ring of dummies, and the transistors carried the plan's guesses.

- Area 70,136 um2 before routing, of which 57,636 um2 in eleven MIM arrays.
- Worst f0 error 4.03% at ff_m40, with 3.09% of 3-sigma matching from tails of L 2 um.

### Attempt 2

Cintg 8 and 12, N 2 and 4, tails of L 2, 4 and 8 um at gm/Id 10, a long stack set (folding source 2 um, PMOS cascode 1 um, NMOS cascode and sink 2 um) and the short set, integrator 1 shared or per cell, C1 in quarter units. Every part drawn.

- The long set's folding node sits at 51 to 65 MHz. The lead sized at tt leaves 2.3 degrees of lag at other corners, since a triode at a cascode's vgs of gm/Id 15 to 22 does not track its 1/gm. Q at 3 sigma falls to 1.66, so every long point misses Q and lag.
- The short set puts the pole at 230 to 290 MHz and holds the lag within 0.3 degrees with the lead. Its least area that meets every electrical check is 35,599 um2 (Cintg 8, N 2, tail L 4 um, per cell). Cintg 12 takes at least 39,070 um2.
- The least area of all is 32,586 um2 (Cintg 8, N 2, tail L 2 um), at a worst f0 error of 5.8%.

### Attempt 3

Cintg 4 and 8, tails of L 2, 4 and 8 um at gm/Id 10 and 12, the short set only, C1 in tenths of a unit.

- Cintg 4 at N 2 brings the area under 30,000 um2: 27,369 um2 with tails of L 4 um at gm/Id 10, one stack per cell. It misses f0 by 0.11% (4.11% at ff_m40, 3.07% of it 3-sigma matching).
- With tails at gm/Id 12 the f0 error falls to 3.28% at 29,066 um2, but integrator 1's node gain is 94 at ss_125. The NMOS cascode of L 1 um sets the output conductance.
- Tails of L 8 um meet every electrical check at 32,622 um2.
- Tails of L 2 um miss f0 at every point (5.7 to 7.5%).

### Attempt 4

The committed grid. The lower stack carries no signal to the folding node, so a second set keeps the short upper stack and draws the NMOS cascode at L 2 um. Tails of L 2 um are left out after attempt 3. The common-mode loads are drawn in fingers of 6.6 um, two a load at the new vcm where fingers of 6.4 um took three, which saves 52 um2 a load against attempt 3. The candidates table above is this run.
