# PFD: reset gate loading the up and dn paths

## What was seen

With a NAND on `upint` and `dnint` as the reset AND, `benches/pfd.sp` at tt gave a skew of 3.3 ps for aligned inputs, -4.6 ps with ref leading by 50 ps and +6.3 ps with fb leading. The up minus dn width was 58.4 ps for a 50 ps lead.

## Cause

The input that arrives second sees the NAND output fall while its own gate rises, so it carries the Miller load of the gate and the first input does not. The NAND stack also loads its two inputs differently. Both effects sit directly on the up and dn timing paths.

## Fix

The reset AND is driven by its own inverters on `qbup` and `qbdn` (`upres`, `dnres`), which see exactly the same load whatever the other side does. The AND was also made symmetric (two mirrored pass-gate NANDs). Skew on `benches/pfd.sp` is now 0.0 ps aligned and within ±0.5 ps at ±50 ps at all three corners, and the width difference matches the lead within 0.5 ps.
