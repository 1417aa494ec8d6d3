# Bias: start-up sense node kicked above vdd

In the first start-up leg, the weak sink MSN had its gate on `en` (W = 0.3 µm, L = 20 µm) and `sense` was pulled to vdd while `en` was low. In `benches/bias.sp` at tt, `sense` jumped to 1.8 V on the 40 ps rising edge of `en`, which is over the 1.45 V that every sg13_lv device must stay under. The same sink also drew 2.4 µA for as long as the block ran.

The cause is the channel charge of the long MSN. When its gate rises, the electrons of the new channel are drawn partly through the drain, and the only other things on `sense` were small gates.

We first shortened MSN to L = 10 µm and added 100 fF on `sense`, which brought the kick down to 1.33 V at fast_cold. The final leg removes the cause: MSN's gate is now driven by an inverter on `sense`, `sense` is held at vss while `en` is low, and MSU is switched from vdd by MSS. The only switch on `sense` now has its gate on `enb`, which falls as `en` rises, so its kick goes towards vss. The highest node in the bench is 1.29 V at fast_cold, and the whole leg carries under 0.14 nA once the core runs.
