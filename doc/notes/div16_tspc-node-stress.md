# div16_tspc: floating stack nodes above the 1.45 V limit at fast_cold

## What was seen

The stress testbench (now the `vpair` figures of `benches/div16_tspc.sp`) at fast_cold (1.26 V) found 1.52 V between terminals of several devices with a 3.2 GHz input. The worst pairs were `vdd` to `ak` (`ak` at -0.25 V), `xk` to `ak` (`xk` bootstrapped to 1.52 V) and `bk` to `yk` (`yk` at -0.25 V), in all four stages.

## Cause

These nodes float for part of each cycle and carry only a few femtofarads of junction.

- `yk` floats low while `ak` is low, and the clocked nMOS below it dumps channel charge into it as the clock falls.
- `ak` floats low in the clock-high phase and is kicked down first when `qk` falls (through the data nMOS) and again when the clock falls (through the clocked pMOS before it conducts).
- `xk` floats high between the two pMOS of the data stack and is pushed above `vdd` when the clock and `qk` rise.

Slower clock edges did not help, because most of the kick is overlap coupling and charge sharing rather than channel charge that an edge rate could steer.

## Fix

Each of these nodes carries a small MOS capacitor that is in inversion when the node sits at its dangerous level: a pMOS to `vdd` on `ak` and `yk`, an nMOS to `vss` on `xk` (0.8 by 0.3 µm in stage 1, 0.6 by 0.3 µm in stage 2, 0.4 by 0.3 µm in stages 3 and 4). The stage 1 output clock nMOS was made narrower than the one below it to couple less of `c1` into `q1`, and the clock buffer was made smaller to soften the kick into `c1`. The worst pair at fast_cold is now 1.43 V at 3.2 GHz and 3.46 GHz. In hand runs at slow_hot the capacitors lowered the highest working input from 4.8 GHz to 4.6 GHz.

With a 4.0 GHz input at fast_cold, 1.48 V then remained between `q1` and `b2` (1.49 V with the first five-gate clock path), because `q1` floats high and is kicked up by `b1` and `q2`.

## Second fix, at 4.0 GHz

A run of the stress stimulus at fast_cold and 4.0 GHz showed `q1` at 1.46 V and `c1` from -0.16 to 1.37 V. The worst pair (`q1` to `b2`, 1.48 V) came in the first cycle after the reset release, and 1.45 V recurred every 2 ns, when stages 2 and 3 switched together.

| Change | Worst pair at 4.0 GHz | Worst pair at 3.6 / 3.2 GHz |
|---|---|---|
| none | 1.483 V, `q1` to `b2` | 1.448 / 1.446 V, `q1` to `q2` |
| 0.8 by 0.3 µm nMOS capacitor on `q1` | 1.463 V, `vdd` to `y1` | |
| 1.2 by 0.3 µm nMOS capacitor on `q1` | 1.467 V, `vdd` to `y1` | |
| 0.8 µm capacitor on `q1`, `y1` capacitor 1.4 instead of 0.8 µm | 1.460 V, `c1` to `q1` | 1.439 / 1.437 V, `q1` to `q2` |

We kept the last row. It gives 9 mV more margin at 3.2 and 3.6 GHz, and `c1` undershooting by 0.16 V now sets the 4.0 GHz figure. A 4.0 GHz input does not occur at fast_cold: the band search presents at most 3.6 GHz on the lane clock. The 4.0 GHz figure therefore stays listed in "div16_tspc: TSPC divide-by-16" as open, with the figures of the present cell.
