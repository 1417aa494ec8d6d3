# Oscillator noise: source groups on the extracted core

The estimate sums every device's noise into source groups, and the array's share of the oscillator noise
comes from those groups. The old grouping took an array pair to be a nested instance on a mask pin. Magic's
extraction is flat: its devices are numbered (`X18 vss tank_n xpair1_dp vss sg13_lv_nmos`), and only the
nets inside a pair keep the instance's name. Every pair device of the extracted core therefore fell into
"core other", 16 pairs with their switches and enable inverters, which the blocks bench at slow_hot gave
as −115.9 dBc/Hz (band 7, `build/run/noise15/blocks-slow_hot-before`).

## Grouping by connectivity

A pair is now what its mask pin `mK` reaches through devices without crossing a port of the core, and it is
named `pair K` when bit K of the mask is set. Names play no part, so the schematic and the flat netlist group
alike, and a core without a fixed pair simply shows no fixed-pair group. The rules for the other groups are
unchanged. Three details matter on the extracted netlist:

- Capacitors do not join nets into a group, because the extracted coupling capacitance between neighbouring
  pairs would otherwise merge them. Each capacitor takes the group of a device on one of its nets.
- A device that two mask pins reach belongs to neither pair and goes to "core other".
- "core other" is listed in the log. The plain extracted capacitors between ports (118 on this core) make no
  noise and are left out of the list.

On the extracted core with mask `0x00ff` every noisy device lands in a named group: eight pair groups of
20 leaves each (8 devices and their extracted capacitors), 160 leaves of disabled pairs, and nothing noisy
in "core other".

## The array's share

`array_share_pct` is the enabled pairs' noise power over the oscillator's total at 1 MHz, in percent. The
disabled pairs are not the selected pairs, so they count in the total only. Their switches are off and the
group gives −140 dBc/Hz. When the share is logged, the largest source is named with the enabled pairs taken
together as one source, the array, as DR-32 compares them.

On the old core (extracted, `build/run/noise15/blocks2-CORNER` and `blocks3-fast_cold`, mask `0x00ff`), each
enabled pair gives −125 to −127 dBc/Hz, and the array comes third or fourth among the sources:

| Corner, lock point | Each pair | Selected pairs together | Array share | Largest source |
|---|---|---|---|---|
| tt, band 7, 0.730 V | −126.1 dBc/Hz | −117.1 dBc/Hz | 16.8% | varactor and bias, −114.1 dBc/Hz |
| tt, band 8, 0.890 V | −126.0 | −117.0 | 17.6% | fixed cross pair, −114.9 |
| slow_hot, band 8, 0.702 V | −125.2 | −116.1 | 15.5% | varactor and bias, −112.0 |
| slow_hot, band 7, 0.539 V | −125.0 | −116.0 | 18.6% | fixed cross pair, −114.0 |
| fast_cold, band 4, 0.627 V | −126.7 | −117.7 | 18.8% | fixed cross pair, −115.7 |
| fast_cold, band 5, 0.754 V | −127.1 | −118.1 | 18.1% | fixed cross pair, −116.0 |

The runs carry no mismatch, so the eight pairs agree. Under a mismatch header each pair's figure is its own,
which is what the mask search needs.
The old core misses DR-32's aim of 40% at tt by a wide margin. The fix of the core itself is the lead's
redesign.
