# div16_tspc: floating stack nodes above the 1.45 V limit at fast_cold

## What was seen

`benches/div16_tspc_stress.sp` at fast_cold (1.26 V) found 1.52 V between terminals of several devices with a 3.2 GHz input. The worst pairs were `vdd` to `ak` (`ak` at -0.25 V), `xk` to `ak` (`xk` bootstrapped to 1.52 V) and `bk` to `yk` (`yk` at -0.25 V), in all four stages.

## Cause

These nodes float for part of each cycle and carry only a few femtofarads of junction.

- `yk` floats low while `ak` is low, and the clocked nMOS below it dumps channel charge into it as the clock falls.
- `ak` floats low in the clock-high phase and is kicked down first when `qk` falls (through the data nMOS) and again when the clock falls (through the clocked pMOS before it conducts).
- `xk` floats high between the two pMOS of the data stack and is pushed above `vdd` when the clock and `qk` rise.

Slower clock edges did not help, because most of the kick is overlap coupling and charge sharing rather than channel charge that an edge rate could steer.

## Fix

Each of these nodes carries a small MOS capacitor that is in inversion when the node sits at its dangerous level: a pMOS to `vdd` on `ak` and `yk`, an nMOS to `vss` on `xk` (0.8 by 0.3 µm in stage 1, 0.6 by 0.3 µm in stage 2, 0.4 by 0.3 µm in stages 3 and 4). The stage 1 output clock nMOS was made narrower than the one below it to couple less of `c1` into `q1`, and the clock buffer was made smaller to soften the kick into `c1`. The worst pair at fast_cold is now 1.43 V at 3.2 GHz and 3.46 GHz. In hand runs at slow_hot the capacitors lowered the highest working input from 4.8 GHz to 4.6 GHz.

With a 4.0 GHz input at fast_cold, 1.49 V remains between `q1` and `b2`, because `q1` floats high and is kicked up by `b1` and `q2`. This input lies above the planned VCO band, so it is left open and listed in `div16_tspc.md`.
