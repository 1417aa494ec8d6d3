# cp: dump node under a long one-sided current

## What was seen

With `up` held on and `dn` off, the buffer cannot hold `dump` at `out`: it falls to within 0.04 V of vss, and with `dn` alone it rises to the supply (`dump_up_v` and `dump_dn_v` in `benches/cp.sp`, every corner). The UP and DN currents into `out` are not affected.

## Cause

The buffer can source or sink about 40 to 80 µA (4:1 output mirrors, 10 µA tails), while a one-sided state needs 300 µA. A class-A stage with 300 µA of headroom would cost about 0.4 mW and a larger MIM for stability.

## Status

Open. In lock, `up` and `dn` overlap and only the phase error is one-sided, a few fC, which the 2 pF on `dump` takes with a few mV. Long one-sided pulses during acquisition let `dump` drift, so the first switch edge after them shares some charge with `out`. A class-AB output stage would close this.
