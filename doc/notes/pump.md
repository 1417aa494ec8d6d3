# Pump bench

The pump bench locks the detector, pump and filter on transistors around an oscillator and divider of the testbench, once at each of 0.25·vdd, 0.5·vdd and 0.75·vdd. The bias cell supplies `ib_cp`, `ib_mon` and `vmid`, and `vtune` carries its real loads: the core (band 7, the default mask of `K_SEL` pairs, `vco_en` low) with its coil, and the monitor. The testbench oscillator is a phase node that integrates Kvco·(vtune − vlock)/32 on top of a divider running at exactly 200 MHz. Its square wave has 40 ps edges and reaches the detector through 100 Ω, as the reference does. Setting vlock puts the lock point at the chosen share of vdd.

## Method, results, cost and fault

The bench now finds the static phase error from the charge balance, with the filter held at each lock point and the feedback lag stepped, and its operating point from the detector's presets alone. The note "pump: static phase error from the charge balance" describes the method and gives the results and costs of every corner and sample, and the note "pump: operating points with the PFD preset" the presets and the check that fails a transient fallback. The lock run, its tail estimate, its retries and the node sets taken from other points described in the earlier version of this note are gone.

Design runs use `python3 benches/pump.py --corner C [--seed N] [--run DIR]`. With a seed, the header's MOS sections become their `_mismatch` sections and `.option seed` takes the seed.

The planted replica fault (`tests/faults/cp_replica_one_finger.patch`) now keeps two of the four replica UP fingers. With the earlier two-finger replica it kept one, which gave −266.6 ps and −48.4 dBc at tt (`build/run/pump_h/fault_tt`), so the static-phase row catches it and the spur row does not.
