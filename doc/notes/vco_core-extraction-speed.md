# vco_core: the extracted core simulated eight times slower

Magic's netlist of the drawn core holds every finger as its own transistor (664 of them against 159
devices in the schematic), every folded resistor as its segments (150 against 20), and 2,753 capacitors,
1,676 of them under 0.2 fF and some as small as 1 aF. One tuning run of the core bench (band 0, vtune 0.9 V,
tt, 4.5 ns, one ngspice thread) took 107 s with the fingers joined, against 12.8 s for the schematic, on an
unloaded machine.

The fingers were not the main cost. With the fingers joined, leaving out the couplings under 0.2 fF gave
16.6 s, and leaving out only those under 0.02 fF still 101 s: the attofarad couplings between resistor
segments and their neighbours set the time step. The blocks bench then stalled in the oscillator-noise
estimate, which feeds each node that may swing in turn; the resistors' 130 inner nodes made that step
quadratic in their number.

`layout/merge_fingers.py` (run by `make extracted`) now writes the netlist that every bench simulates:

- each device's fingers joined into one instance with ng fingers, areas and perimeters summed per side;
- every folded resistor joined into one, as the schematic writes it, the capacitance of each inner node
  split onto its two ends;
- the 216 metal islands that Magic ties to ground through 1e15 ohm taken out exactly, each island's
  capacitors becoming the series capacitance between its neighbours (not traced one by one; their names
  place most of them along the rows of the folded resistors);
- every coupling under 0.2 fF turned into one capacitor to vss at each end, and capacitors between the
  same two nets summed.

Joining only the resistors of over 150 um (the bias string and the tail's gate filter, whose ends hold 5 to
10 pF) was tried first, to keep the bank's and the varactors' segments where Magic put them. The
oscillator-noise estimate then read each varactor well as its own control, with gains of −315 to
+354 MHz/V that do not add up to vtune's (`benches/osc_noise.py`, tt, band 6), and the blocks bench gave
−94.8 dBc/Hz at tt; with every resistor joined the estimate finds the three p and n pairs again. Joining those resistors moves half of their segments' capacitance onto the
bank's plates and the varactor wells, which lowers band 0 by 29 MHz at tt (6.7019 against 6.7310 GHz).

With the islands out and the short resistors still in segments, the tuning run took 11.4 s of CPU against
13.9 s for the schematic (loaded machine), at 6.7314 GHz.
The design runs of `pump` and `loop` of that change were made with the resistors and islands as Magic wrote
them and only the first and last steps; `blocks` and `core` with every step. Sign-off simulates this
netlist in both configurations (`extracted` key), after checking that it matches the schematic.
