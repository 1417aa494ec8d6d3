# cp: DN current fell at out 0.3 V, slow_hot

## What was seen

After the nMOS mirror length went from 1 to 2 µm (to lift the `ib_cp` pin above 0.4 V at fast_cold), the DN current at out = 0.3 V fell to 260 µA at slow_hot against 285 µA at 0.6 V (`benches/cp.sp`, slow_hot).

## Cause

The DN source needs about 0.2 V at slow_hot with the longer device, and the short-channel nMOS switch dropped 90 mV. Short (0.13 µm) nMOS in this kit has a much higher threshold than the 0.5 µm device, more so with its source lifted, so the switch is weaker than a first estimate suggests.

## Fix

The DN switches (and the replica's one finger) were doubled to 12 µm, which cut the drop to about 50 mV.
The DN current at slow_hot is now 276 µA at out = 0.3 V against 293 µA at 0.6 V.
