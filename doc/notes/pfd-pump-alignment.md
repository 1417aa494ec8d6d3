# PFD: upb trailing up under the pump's gates

## What was seen

With the switch drivers of the pump as loads, the PFD deck's pump-loaded copy at slow_hot showed `upb` rising 6.2 ps after `up` fell (`align_pump_up_fall_ps = -6.24`), while the copy with equal 5 fF loads stayed within 3.1 ps.

## Cause

The pump hangs a 4 µm pMOS and a 1 µm nMOS gate on `upb` but 2 µm of each on `up`, about 25% more gate on the complement. The `upb` driver was the same 1/2 µm inverter as the `up` driver, so its rising edge, which goes through the weaker pMOS, lagged most at slow_hot.

## What was tried

All runs used a scratch copy of the PFD deck with only the aligned and the pump-loaded copies, at slow_hot first (figures are `align_pump_up_rise_ps` / `align_pump_up_fall_ps`).

| Change on both the up and the dn side | slow_hot | Result |
|---|---|---|
| none | 0.42 / -6.24 | as seen |
| `up` driver nMOS 0.8 µm | -2.59 / 1.07 | the slower `up` fall lengthened the pump-loaded pulse to 401 ps |
| `upb` driver pMOS 2.5 µm | -4.91 / -3.65 | the wider gate slows `upbdrive`, so the other edge moved |
| `upb` driver 1.1 / 2.5 µm | -1.60 / -4.85 | |
| `upb` driver 1.1 / 2.8 µm | -4.71 / -4.09 | |
| `upb` driver 1 / 2.5 µm, pass gate 10% wider | -2.21 / -0.58 | kept |

## Fix

The `upb` and `dnb` drivers have a 2.5 µm pMOS, and the always-on pass gates that feed them are 0.5 / 1.6 µm instead of 0.45 / 1.45 µm, so `upbdrive` keeps its speed with the larger gate behind it. The pump-loaded alignment is now within 3.6 ps at all three corners and the equal-load alignment within 3.7 ps (see the block's main note). The reset width did not change by more than 2 ps.
