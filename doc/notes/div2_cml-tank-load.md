# div2_cml: input capacitance over budget

In the first cell each tank node drove two 14 µm clock gates through a 41 fF coupling cap. An AC analysis at the operating point (a scratch deck at tt, since removed) showed 56 fF on the gate node at 6.4 GHz, so the tank saw 24 fF per side and the gates got only 0.42 of its swing. The budget is about 15 fF.

The gate capacitance was larger than we first read from the device. The PSP `cgg` printed by `show` for the 4-finger device was 6.5 fF, which appears to be one finger. The measured node needs about 26 fF per device.

The clock devices must therefore run at a higher current density, with a gate bias near 0.77 V. The `ib_cml` pin has to stay within 0.4 to 0.75 V, so the pin diode no longer sets the clock gates. A 1:1 nMOS and pMOS copy of the 20 µA now feeds a narrow diode (`XMcd`) at the clock devices' density, and the gate resistors hang from that node (`vck`). With 6 µm clock devices and 35 fF coupling caps, `benches/div2_cml.sp` gave `cin_ff` = 15.1 at tt, 15.5 at slow_hot and 14.6 at fast_cold with 10 fF converter stand-ins, with 0.54 to 0.60 of the tank swing on the gates.
