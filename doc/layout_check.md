# Layout check

`python -m puddle.layout_check CELL ...` reads build/gds/CELL.gds and cells/CELL.intent and judges each matched group that the intent names: its guard ring, its dummies, the pitch of its units and, where the pattern claims one, its common centroid. It knows the kit's layer names, the labels in the GDS and the intent, and nothing of the generators. `make layout-check` builds the GDS and runs it on every cell of cells/*.toml, and CI runs it after `make test`.

## Design

We flatten the cell and trace nets with KLayout's LayoutToNetlist from diffusion and poly up to TopMetal2, each net named by the text on a metal's pin layer. The devices of each kind are found on their own layers.

| kind | device | nets read |
|---|---|---|
| mos | GatPoly over Activ | gate, and the diffusion on each side |
| rppd | a PolyRes body | the poly just beyond each end |
| mim | a MIM square | top plate (MIM joined to TopMetal1 through Vmim), bottom plate (Metal5 under it) |

MIM is no conductor between Metal5 and TopMetal1, and GatPoly under PolyRes joins nothing, so a resistor's two ends stay apart.

A device belongs to a member when the member's net names it: the gate or either diffusion of a MOS, both ends of a resistor in any order, top and bottom plate of a capacitor in that order. It is a dummy when every net it has is the dummy net. A device that matches two members counts as neither. A MOS gate capacitor, its gate on the member's net and its diffusions on the ring net, is a member of a group named by gate.

## Normal operation

Each group gives one line with its figures, followed by one line for each rule it fails, and the run ends with the worst group.

```
cc_pair_master pair: centroid spread 0.0 nm, dummies 2/2, ring ptap closed on b, contacts 19/19/37/37 (left/right/bottom/top), longest stretch 0.245 um: PASS
FAIL cc_pair_master pair dummy: row 1 of 1 (y 300 nm) right end: no device beyond mos at x 8760 nm, y 300 nm (gate ga, diffusion s/da)
layout check: worst group cc_pair_master pair (1 failed, centroid spread 0.0 nm): FAIL
```

The exit code is 0 on PASS and 1 on FAIL. The worst group is the one that could not be checked at all, else the one with most failed rules, then the larger centroid spread, then the longer contact stretch. Of equal groups the first one named wins.

## Intent files

One keyword a line, `#` starts a comment. A `group` line starts a group, and every line after it belongs to that group until the next `group`.

| keyword | arguments | meaning |
|---|---|---|
| `group` | NAME | starts a group |
| `device` | `mos gate`, `mos drain`, `rppd ends` or `mim plates` | the device kind, and which terminal names a member |
| `member` | NAME NET UNITS | a member, its net and its count of units. `ends` and `plates` take two nets joined by `/`, top then bottom for plates. |
| `dummy` | NET, NET `half` or `none` | the net of the dummies' every terminal. `half` gives an array half-width dummies on its ring sites, `none` says the group has no dummies. |
| `pattern` | `rows` or `array`, then `common-centroid` if claimed, or `single` | rows with a dummy at both ends of each, a 2-D array in a ring of dummy sites, or one device |
| `ring` | `ptap` or `ntap`, NET, WIDTH | the guard ring around the group, its net and its width in um |
| `scope` | `gate` or `diffusion`, NET | optional, mos only: only a device with that terminal on NET can be a member |

Each group needs one `device` line before its members, at least one `member`, and one each of `dummy`, `pattern` and `ring`. A `single` group has one member of one unit and `dummy none`, and `half` goes with `array` only.

A block built of primitives shares nets between them. The Gm cell's folding sources have their drains on fold_p, which the CMFB sources, the PMOS cascodes and the input pair also carry. Its group takes `scope gate ifold`, so that only the devices on its own gate are counted, and a device within the row that is out of scope is a stray.

```
group mirror
device mos drain
member reference dr 1
member out1 d1 2
member out2 d2 2
dummy b
pattern rows common-centroid
ring ptap b 0.36
```

Plain MIM capacitors and MOS gate capacitors that set no ratio have no dummies. A MOS gate capacitor has its sources, drains and bulk on the ring net.

```
group cgate
device mos gate
member c g 4
dummy none
pattern rows
ring ptap b 0.36
```

The ring width is the width that the generator draws: 0.36 um for a ptap ring, room for one row of contacts, and 1 um for an ntap ring.

## Rules

One grid is the kit's `grid` rule, 5 nm.

| rule | fails when |
|---|---|
| member | a member has no device in the GDS, or not the count of units that the intent gives |
| ring | no tap of the ring's kind (Activ clear of every gate, under pSD for ptap or nSD for ntap) has a hole around the group's devices and end dummies. The innermost such tap is not on the ring net. An ntap ring is not wholly in NWell. Some length of a side is not under the ring's implant. A side is narrower than the intent's width by more than one grid. |
| contacts | a side of the ring has no contact, or more than 2 um along it without one |
| dummy | a row's device just beyond its outermost member is missing, not a dummy, more than 1.5 pitches from that member, or not of that member's size within one grid. In an array, a site of the ring round the members' grid holds no dummy of the members' size, or of the half size with `half`. |
| pitch | a member or end dummy of a row stands more than one grid off a whole multiple of the row's pitch from the row's first unit. A member or ring dummy of an array stands more than one grid off its site. An array has no pitch in x or in y. |
| stray | a device between a row's outermost members, or on a site of the array, is neither a member nor a dummy |
| centroid | with `common-centroid`, the area-weighted centroids of two members differ by more than one grid in x or in y |

With `dummy none` the dummy rule asks nothing at row ends or on the ring sites, and the other rules apply as usual. A `single` group is checked for its member and its ring only.

A ring is open when the taps near the group have no hole around it. A side runs along the hole's edge from corner to corner, and a contact anywhere across the side's width, the corners included, covers its own length of it. We allow 2 um between contacts because every point of the side is then within 1 um of one. At the least contact pitch of 0.34 um this lets a few cuts go where a strap crosses the ring, yet a side contacted only near its corners fails once it is longer than 2 um.

The implant must cover the whole ring, and a failure gives the side and the length along it that is bare. The width is measured between the ring's own edges, so a notch or a side thinned from inside over part of its length is found, and a failure gives the least width on that side.

The row pitch is the median spacing of neighbouring devices between the outermost members of the group's rows. Each row's first unit is placed where most of the row's members and end dummies stand on that pitch, so one moved unit, the first one too, gives one line that names it and its offset from its site.

In an array the pitch in x is the median spacing of neighbours along the rows, one of them at least a member, and the pitch in y the same along the columns. Beside a dummy the spacing is the gap between the two plus the member's side, which is the pitch for a dummy of either width. The origin is the site that most members stand on. A `dummy none` array with its members in one row or column needs no pitch across it.

With `dummy NET half`, a dummy on the left or right column is half the members' width and their full height, one on the bottom or top row their full width and half their height, and one at a corner half of both. Its inner edge stands one site gap, the pitch less the members' side, from the nearest members' outer edge, within one grid. That is where a full-size dummy's inner edge would be, so both widths are placed on the same site grid.

## Input that fails

Each of these fails the cell, with the rule `input`, `cell` or `crash`, and never passes.
- an unknown cell, with neither GDS nor intent file
- a missing GDS or intent file, a GDS without the cell, or one that KLayout can't read
- an intent line that is not understood, or a group that lacks a line
- a ring width that is no number, zero or negative, `half` dummies in rows, and a `single` group with other than one member of one unit or with dummies
- any exception while checking

## What it does not check

- Spacing and drawing rules, and the wiring between members: DRC and LVS do that.
- Dummies inside a row or an array, their pitch included, and devices of the same kind outside the group's rows and ring.
- The row pitch of a group with one unit in each row, where no pitch can be read, so a far dummy passes there.
- Rings that are not rectangles; sides are taken from the bounding boxes of the ring and its hole.
- A common centroid of members drawn at unequal sizes beyond the area weighting, and gradients in two dimensions beyond the spread of centroids.
- Members named by source net, and gate-off dummies whose diffusions are on the source net.
- That the units of one member are wired to each other. Member nets come from the labels, and LVS checks the wiring.
