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
