# Port straps

A block's router reads the ports of its children from their GDS alone, so every primitive brings each port of its spec out in the same form. Each port is a vertical Metal3 strap in the top cell, labelled there with a Metal3 text of the port name, and each strap runs from below every other shape of the cell to above it. The straps alone therefore set the top and bottom edges of the cell's bounding box, and the router can reach any port from the channel above or below the row.

| item | value |
|---|---|
| strap | Metal3 (GDS 30/0), 0.5 um wide |
| label | Metal3 text (GDS 30/25), written by `label NAME c metal3`, at the top end of the strap |
| ends | 0.5 um beyond every other shape of the cell, on every layer (n-well and implants included) |
| pitch | 2 um between strap centres, so 1.5 um of Metal3 between straps |
| place | outside the guard ring, the first 1 um from it, then alternately left and right in the spec's port order |

The ring nets (VDD, VSS or WELL) have a strap like every other port, placed among the others in port order. Such a strap joins the ring's Metal1 through Via1, a Metal2 stub and Via2, once on the ring's bottom side and once on its top side. These stubs lie outside the units and below or above every signal track.

Magic's device generator names a MOS unit cell with a random suffix (sg13_hv_pmos_JC34EY), so two children read into one block could bring two different cells of one name. The MOS array and capacitor row scripts rename the unit cell after the primitive (core_mirror_unit, opamp_cap_unit). The rppd and npn13G2 unit cells are named by their size (rppd_w0p50_l20p00, npn13G2_nx1 and its wrapper npn13G2_nx1_tap), and are the same wherever they appear.

tests/test_straps.py reads the GDS of every built primitive and checks that each spec port has exactly one Metal3 label, on a strap that is a vertical rectangle reaching both edges of the bounding box, that straps keep the spacing and pitch above, and that no other shape reaches the top or bottom edge within 1 um of a strap in x. The same test fails on copies with a shortened strap, a doubled or missing label, a shape at the edge 0.99 um from a strap, and crowded straps.

A block brings its own ports out in the same form, but each strap runs from the net's track in the bottom channel to the block's bottom edge only, and the straps keep the same 2 um pitch in the margins (doc/blocks.md). The same test checks the built blocks with the bottom edge alone.
