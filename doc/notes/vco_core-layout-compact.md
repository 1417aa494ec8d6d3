# vco_core layout: compact strip with the port at its middle

The drawn core is one strip between the two tank rails, with the coil's port at its middle: eight unit
pairs, the band bank, the varactors and eight more pairs. The rails are TopMetal1, 3 µm wide and 25 µm
apart. They run 147.3 µm from the port to either end, and the farthest pair's tank tap sits 142.8 µm from
the port (`build/gds/magic.log` of `make gds`). Before, the rails ran 287 µm from the port to the bank and
varactors at the far end. The bank and the varactors lie within about 55 µm of the port. Below the strip are
the buses, and below them the tail and the varactors' bias string. The tail's ct pin lands on the ct bus
3 µm from the port, and the vdd and ct ports are labelled where the tail's pins meet their buses. The cell
is 308 × 193 µm.

The first drawing of this floorplan was made for units of 4.5/0.13 µm with 4 µm switches and a tail of
260 fingers. The figures of the steps below come from that drawing. The core as built has units of
5.4/0.13 µm with 7.2 µm switches and a tail of 300 fingers, and its rails moved from ±11 to ±12.5 µm because
the wider switch no longer fitted between them.

All sizes are set in the tables at the top of `layout/vco_core.tcl`: each device's W, L and fingers, each
MIM's side and each rppd's length. The pair's columns and rows, the tail's rows, the bank's bits and the
folding of the filter resistor follow from these and from the generators' boxes. The top cell places each
cell from its extent and its recorded pins. A change of a bank cap or of a unit's width is therefore one
edit in the table.

## Tank symmetry

Each figure below is the sum of Magic's capacitors at the node in `build/extracted/vco_core.spice`. It is
wiring only, not the devices' own capacitance. The same sum on the extraction before the redesign gives
127.2 and 133.0 fF, which are the review's figures.

| Step | tank_p | tank_n | Difference |
|---|---|---|---|
| Strip as above, pair cell with its tracks below the axis only | 110.0 fF | 114.9 fF | 4.3% |
| Every line that leaves a cell downward also drawn as far up | 127.9 fF | 115.6 fF | 9.6% |
| Every other pair placed upside down | 121.1 fF | 122.4 fF | 1.0% |
| Pair pitch 10.88 µm instead of 10.38 µm | 117.8 fF | 118.1 fF | 0.24% |
| As drawn, with the current sizing below | 118.6 fF | 118.9 fF | 0.24% |
| The core as built (5.4 µm units, rails at ±12.5 µm) | 140.2 fF | 140.6 fF | 0.25% |

The pair cell itself is not a mirror image. Its enable inverter has the nMOS above the axis and the pMOS
below it. Its two crossing gate tracks sit side by side at the left edge of the cell, and only the tank_p
track has the next pair's vdd track as its neighbour. Its en, vss and vdd tracks ran only below the axis,
under the tank_n rail. We first drew these tracks as far up as down. Then the tank_p crossing track ran
13 µm beside the neighbour's vdd track, and tank_p had 12 fF more to vdd. Now every other pair is placed
upside down, so each rail meets each side of the cell equally often. Because the tracks are symmetric, the
turned pairs still reach the buses below. Each pair still sees the same cell and the same straight rails.
The bank's and the varactors' pin lines are also drawn as far up as down. Widening the pair by 0.5 µm moves
the crossing track away from the neighbour's vdd track, which takes 3.5 fF off each node. It adds 4 µm to
each half of the rails.

## Rail inductance

We estimate the rails as a narrow strip over a ground plane (Wheeler):
L = (µ0/2π) · l · ln(8h/w + w/4h). The strip is w = 3 µm wide and h = 6.4 µm over the substrate: 6.03 µm
from the top of active to the bottom of TopMetal1 (process specification, section 2.16), plus 0.4 µm of
trench oxide. This gives 0.569 pH per µm.

| Rail run | Length | Each rail | Both rails |
|---|---|---|---|
| Port to the farthest pair, this layout | 142.8 µm | 81 pH | 163 pH |
| Port to the bank and varactors, this layout | about 55 µm | 31 pH | 63 pH |
| Port to the far end, layout before | 287 µm | 163 pH | 327 pH |

The formula leaves out the opposite current in the other rail and the strip's 2 µm thickness. Both would
lower the figure, so it is an upper estimate. The pairs are spread evenly along each half, so together they
see about a third of the end value, near 54 pH across both rails, against the coil's 1.53 nH.

## Current density

Every via field and wire that carries the tail's current is sized in the script from the current. The table
is `vco_core-layout-current.md`. The pair's switches and cross devices now have two via2 cuts from each
strip into its bar. The first drawing of this left 0.18 µm notches in metal2, and a 0.2 µm gap to the gate
pad. Each such strip's metal2 is now widened from its bar to 0.6 µm short of the device's centre.

