# Core layout: first DRC errors

The first GDS from layout/core.py passed LVS but failed the kit's KLayout DRC
(`signoff run signoff/core.toml --only drc,lvs`) on two counts.

- Off-grid Metal2, Metal3, Via1 and Via2 (3.1 *_Offgrid, 4 places each). The inverter's input
  pin sits at x = 0.4675 um in the kit's cell, and the via placed on its centre fell off the 5 nm
  grid, with the Metal2 and Metal3 drawn from it. Fix: every box and via centre is snapped to 5 nm.
- TM1.a, TopMetal1 under 1.64 um wide (4 places, one per capacitor). The strip that takes each
  top plate down to its TopVia1 was aligned with the MIM's edge, but the PCell draws TopMetal1
  0.02 um outside the MIM for a 5 um capacitor and 0.22 um inside it for an 8 um one, so the strip
  and the plate left a thin step. Fix: the strip is aligned with the PCell's own TopMetal1 edge,
  read from the cell.

After both fixes: DRC 0, LVS match (80 devices, 40 nets).

## The redesigned core (2026-12-23)

The core redesigned for noise (90 um2 pair, 2u/16u sinks on their own gate line, chopped output
sources and boosters, output common-mode reference) went into the same script by its device table
and rows only: the pair as a cross-coupled quad of 7.5u/3u units over two rows with dummies, the
eighteen sinks over three rows (three a side in each), the cmref diodes each in a well segment of
its own. DRC and LVS passed at the first run (`signoff run signoff/core.toml --only drc,lvs`),
137.3 x 104.5 um before and 153.7 x 134.0 um after; the planted pair fault's patch was moved to
the new lines. The vg path left the core for the top cell, so the core lost its vcm and ifold pins.
