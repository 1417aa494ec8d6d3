# Bias: string loop close to ringing

The first string amplifier had 2 pF alone at the amplifier output (`amp_out`). With 1 pF on `vmid`, `vref_hi` overshot to 1.0 V (final 0.88 V) at start-up in `benches/bias.sp` at tt, and an AC current injected into `vmid` (an early AC deck, since removed) showed the closed-loop impedance of `vmid` rising above that of the bare string near 5 MHz. That put the phase margin at roughly 45°.

The cause is the pole of `vmid`, about 30 kΩ of string below it with 1 pF, at about 5 MHz. This was right at the loop's unity-gain frequency.

We put 32 kΩ of rppd in series with the compensation capacitor and cut that to 1 pF. The zero sits on the `vmid` pole, and the smaller capacitor lets the amplifier slew faster at start-up. Then `vref_hi` rose without overshoot, and a 1 µA load step on `vmid` settled in 130 to 350 ns without ringing at all three corners. That amplifier and its string were later replaced by the ratio string and the `vmid` buffer.
