# vco_core: tail current 12% high after vco_en

The enable deck named here is now a case of `benches/vco_core.sp` (parameter `startup`).

In the first run of `benches/vco_core_enable.sp` (tt, code 7, 10 pairs, vco_en rising at 1 ns), the supply current settled at 2.91 mA instead of the 2.60 mA of `benches/vco_core.sp`, and the amplitude was 10% higher.

While vco_en was low, the enable switch left the tail's drain floating up to vdd, so the 525 um tail sat in triode with a large Cgd. When vco_en rose, the drain fell to about 0.85 V and the tail went into saturation. The charge released from Cgd pulled the 10 pF gate filter down by roughly 20 to 30 mV, and the filter's 0.5 us time constant holds that error through the first band-search steps. The extra current also raises the fast_cold peaks while it lasts.

A twin pMOS switch now steers the tail current into a diode-connected nMOS of 20 unit widths while vco_en is low, so the tail's drain stays near its running voltage in both states. The same bench then gives 2.64 mA at 19 ns (1.5% high, decaying with the filter), the tail current reaches 90% of its final value 1.3 ns after vco_en, and the amplitude reaches 90% at 5.3 ns. Note that the core now draws the tail current (2.5 mA) while vco_en is low.
