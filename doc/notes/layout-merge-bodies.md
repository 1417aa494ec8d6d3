# layout: the resistors' bodies in the simulated core netlist

Magic writes each rppd segment of the drawn core as a resistor between its two heads and its strip as a
separate net that only capacitors touch, tied to ground through 1e15 ohm. The first drawn core had 216
segments and 216 such body nets, holding 683 fF of capacitors (820 fF when a coupling between two bodies
is counted at both), 515 fF of it to vss. The netlist that every bench simulates took the bodies out as
metal islands, so their capacitance to vss was lost (design review DR-34).

That is not the whole story. The kit's rppd model already puts the strip's area and edge capacitance to its
bulk at its two ends, 0.09 fF/µm² and 0.025 fF/µm with a 0.86 µm head, which is 3.70 fF at each end of a
77 µm resistor (ngspice `.ac` on one rppd, tt). Over the 216 segments it comes to 562 fF, against Magic's
515 fF to vss on the bodies. The bodies' capacitance to vss was therefore already simulated, and only
their couplings to other nets were missing. Lumping the bodies whole would count it twice.

## Lumping

We now fold every body onto its segment's two ends in `layout/merge_fingers.py`, before any other step.

- A body is the island that couples to both ends of a segment and to the segment's bulk net. Where two
  bodies could each belong to either of two segments, the pairing with the stronger couplings to the
  segments' own ends wins. A segment without a body fails the merge.
- Of a body's capacitance to the bulk net, as much as the model holds for that segment is taken out.
  The rest, 14.6 fF here, is lumped like any other capacitor.
- A capacitor between a body and another net goes half from each end of the segment to that net. One
  between two bodies goes a quarter between each pair of their ends. A part whose two plates land on
  the same net is shorted by the segment and dropped.

We then let joined resistors share each inner node's capacitance between the chain's two ends by the node's place
along the chain, (1 − x) and x, with −C x (1 − x) across the chain. That is the exact pi of an RC line for
slow signals, and it also carries the model capacitance that the segments held at the inner nodes. The
old split of half to each end made a varactor well see half of the inner node, where it sees a quarter.

A chain deep at the tank's frequency cannot be lumped at its ends at all, so we keep some in segments. The bank's 40 kΩ resistors
(ω R C / 4 near 5 at 6.4 GHz) hide most of their inner capacitance from the plate. A chain on a plate of a
MIM to the tank therefore stays as Magic's segments when 2π · 6.4 GHz · (R/4) · C exceeds 1, with C the
capacitance on its inner nodes. The eight bank resistors stay in segments (56 inner nodes). The varactor
resistors (0.37) and the bias string and filter resistors, whose ends are quiet, are still joined, which
the oscillator-noise estimate needs (note "vco_core: the extracted core simulated eight times slower").

Every step keeps an account of the capacitance it moves, removes or adds across a joined resistor, and the
merge fails unless the account closes. The script writes it to stderr. On the first drawn core and on the
redrawn one (ten selected pairs of 5.4/0.13 µm units, no fixed pair):

| Item | First core, fF | Redrawn core, fF |
|---|---|---|
| Capacitors in Magic's netlist | 2727.78 | 2901.71 |
| On body nets, lumped onto segment ends | 183.00 | 183.64 |
| On body nets to vss, held by the rppd model and taken out | 500.47 | 500.42 |
| On inner nodes of the 12 joined resistors, shared onto their ends | 171.94 | 172.08 |
| Added across joined resistors (negative) | −205.03 | −205.18 |
| Shorted by a segment | 42.58 | 42.69 |
| Couplings under 0.2 fF moved to vss at both ends | 47.46 | 37.60 |
| Couplings under 0.2 fF kept between nets that swing with the tank | | 7.58 |
| Capacitors in the simulated netlist | 2027.15 | 2191.02 |

The first core's column predates the rule for swinging nets below.

## Frequency shift against Magic's netlist

`python3 layout/merge_shift.py` writes Magic's netlist with only its fingers joined and the merged netlist
into its run folder, runs the core bench's two tuning runs on each at tt and fast_cold, and fails if the
merged netlist moves either band edge by more than 5 MHz. Extracted redrawn core, mask 0x03ff, runs in
`build/run/merge2/CORNER/{joined,merged}`:

| Corner | Point | Magic, fingers joined | Merged | Shift |
|---|---|---|---|---|
| tt | band 0 at 0.9 V | 6.82782 GHz | 6.82533 GHz | −2.49 MHz |
| tt | band 15 at 0.3 V | 5.93157 GHz | 5.93103 GHz | −0.54 MHz |
| fast_cold | band 0 at 0.9 V | 6.69945 GHz | 6.69720 GHz | −2.25 MHz |
| fast_cold | band 15 at 0.3 V | 5.93160 GHz | 5.93111 GHz | −0.49 MHz |

Magic's netlist takes 174 s of CPU for the two runs at either corner, the merged one 12 s at tt and 14 s at
fast_cold. On the first drawn core the shifts were −2.95, +0.61, −2.12 and +0.91 MHz in the same order,
with 152 to 165 s against 11 to 16 s (runs in `build/run/merge` that the redrawn core's have since
replaced).

On the first core the oscillator-noise estimate still found the three p and n pairs of varactor controls
on the merged netlist. At tt, band 7, vtune 0.6 V it gave −109.84 dBc/Hz at 1 MHz against −109.89 dBc/Hz on the netlist
merged as before, with the controls' gains 0.2% off vtune's against 0.9%, in 190 s of CPU against 166 s for
the bank's 56 inner nodes (`build/run/merge/osc_noise_new` and `osc_noise_old`, estimate on the extracted core).

We measured the steps one at a time on the first core at fast_cold, band 0 at 0.9 V, against the
6.62014 GHz of Magic's netlist. The first row comes from sign-off's runs of the core bench, the second and
third from earlier runs in `build/run/merge` and its `diag` folder that later runs replaced, and the rest
from `build/run/merge/diag/fast_cold`.

| Netlist | Shift |
|---|---|
| The merge as it was, bodies out as islands and every chain split half to each end | −24.6 MHz (−29.0 at tt, `build/signoff/vco_core/spec/core`) |
| Every body lumped whole, the model's share counted twice, the old chain split | −57.6 MHz (−66.6 at tt) |
| Magic's segments, bodies lumped whole | −11.4 MHz |
| Magic's segments, bodies lumped less the model's share | −1.3 MHz |
| Bodies without their capacitance to vss, every chain joined and split half to each end | −27.6 MHz |
| As merged now, but the bank's resistors joined too | −8.8 MHz |
| As merged now | −2.1 MHz |

Only chains on a MIM's plate are kept in segments, so a varactor resistor that came out deeper than one
time constant there would stay in segments too, and the oscillator-noise estimate would read each varactor
well as its own control. On the redrawn core the same eight bank resistors stay in segments and the
varactor resistors are joined.

## Couplings between nets that swing with the tank

On the redrawn core the merge put all four band edges 7.7 to 8.4 MHz above Magic's netlist, about 0.12% at
both ends and both corners. The compact mirrored layout runs each unit's drain strip beside the other tank
net, which gives 32 couplings of 0.195 to 0.197 fF, from tank_n to every unit's `dp` and from tank_p to
every `dn`, 6.3 fF in all. Each is just under 0.2 fF, so the merge sent them to vss at both ends.

A unit's drain follows its own tank net through the enabled switch, so these couplings are in antiphase.
The tank's odd mode sees 2C across each of them, and C once they go to vss. Couplings between nets in
phase (a bank plate or varactor well and its tank net, or two plates on one side) do the opposite, as they
load the tank only after they are grounded. Grounding a coupling is exact only where one of its ends is
quiet.

We measured it by changing only the small couplings, against Magic's netlist with its fingers joined
(the first row from `build/run/merge` and, at fast_cold, again in `build/run/merge2/diag/fast_cold/now`, the
rest in `build/run/merge2/diag/CORNER`):

| Netlist | tt, band 0 | tt, band 15 | fast_cold, band 0 | fast_cold, band 15 |
|---|---|---|---|---|
| Every small coupling to vss | +7.70 MHz | +7.90 MHz | +7.84 MHz | +8.36 MHz |
| Small couplings that touch tank_p or tank_n kept | −4.72 MHz | −0.77 MHz | not run | not run |
| No coupling to vss | −1.31 MHz | −0.60 MHz | −1.02 MHz | −0.49 MHz |
| Small couplings between nets that swing kept, as merged now | −2.49 MHz | −0.54 MHz | −2.25 MHz | −0.49 MHz |

With the grounding alone taken out every edge is within 1.3 MHz, so the bodies' bulk share and the parts
shorted by a segment are not the cause. Keeping only the couplings on the two tank nets overshoots band 0,
because the in-phase couplings between plates and wells are still grounded.

The merge now finds the nets that swing with the tank: tank_p and tank_n, and every net reached from them
across a MIM or the channel of a MOS, but never a port or a supply. On the redrawn core they are the 32
unit drains, the 8 bank plates and the 6 varactor wells. A small coupling between two of them stays as
extracted (7.58 fF), and the rest still go to vss (37.60 fF), among them the attofarad couplings on the
bank's segments that set ngspice's time step. The merged netlist runs no slower than before (12 and 14 s
against 15 and 13 s). The test case `tests/cases/merge/antiphase.spice` is one unit cut from Magic's
netlist, whose odd-mode capacitance the merge must keep.

We did not rerun the oscillator-noise estimate on the redrawn core, and `build/extracted/vco_core_sim.spice`
still holds the merge made before this rule until `make extracted` is run again.
