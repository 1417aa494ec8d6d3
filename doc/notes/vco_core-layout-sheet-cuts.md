# vco_core layout: the cuts in the vdd sheet and rule M5.f

Two cuts divide the metal5 vdd sheet over the tail into three strips, joined at both ends, so that no strip
is wide enough to need slits. Each cut runs 57.1 µm beside strips 11.9 to 144 µm wide. Rule M5.f asks for
0.6 µm of space there: beside a line wider than 10 µm, over a run of more than 10 µm (SG13G2 layout rules,
section 5.17).

## Cause

The cuts were drawn 0.5 µm wide, the plain metal5 space, and the review of a97ea38 found them at (139.13,
−78.35) and (151.53, −78.35).

The kit's deck did not flag them, as signoff runs it on this machine. A cut leaves the sheet as one polygon
with two holes, and the deck separates the metal from its own wide part.

## Fix

The cuts take their width from `cut_width` in `layout/vco_core.tcl`, 0.6 µm. The vdd pin's keep-off from a
cut follows the same width.

The strips are 19.31 µm wide, and the sheet's current margin is 7.15 (datasheet's current table). The
extracted core moved by at most 0.25% in seven capacitances to vdd.

Runs:
- `signoff run signoff/vco_core.toml --only drc,lvs,pex` passes.
- A KLayout measure of every hole in metal1 to TopMetal1 of the GDS, run by hand, finds none narrower than
  0.6 µm but one on metal1 of 0.5 by 0.815 µm, under the rule's 10 µm run.
