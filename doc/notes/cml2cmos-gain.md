# cml2cmos: too little gain at slow_hot

## What was seen

With a five-stage self-biased inverter chain and the input at 0.4 V pp differential, `benches/cml2cmos.sp` at slow_hot reported `failed_measurements = 42` and `p_mw = 0.62`. The outputs did not toggle. The same chain passed at tt and fast_cold. It had also passed at slow_hot while the testbench still drove 0.2 V sine amplitude on each side (0.8 V pp differential), which was twice the intended level and hid the problem.

## Cause

A self-biased inverter sits at its trip point, near half the supply. At ss, 1.14 V and 105 C that leaves only 0.1 to 0.15 V of overdrive, and a fanout-1 stage gains only 1.3 to 2 at 3.2 GHz. The chain reached about 0.5 V pp at the predriver input, which cannot switch the driver. Adding two more DC-coupled stages did not help (see "cml2cmos: average drift in long inverter chains").

## Fix

A resistor-loaded nMOS pair now comes first. Its 240 uA tail is mirrored 24:1 from `ib_buf`, and its 4 k loads give about 2.3 per side at slow_hot. Its gates are AC-coupled and biased at 0.65 of the supply from a resistor divider, so the divider's common mode does not matter. The predriver and driver were sized at three and six units so that the tt power stays at 3 mW.

The margin was small. At 0.3 V pp differential the cell still failed at slow_hot and passed at tt. A second, narrower input pair was added later (see "cml2cmos: duty, small input and input load at slow_hot").
