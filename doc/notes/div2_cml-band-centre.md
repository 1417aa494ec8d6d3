# div2_cml: weak margin at 5.5 GHz

With 8 µm clock devices and 640 Ω loads the divider passed both band edges at every corner, but the sensitivity testbench of that version needed 0.15 V per side at 5.5 GHz at tt, slow_hot and fast_cold, against 0.03 to 0.07 V at 7.5 GHz. The free-running output was at 3.74 GHz at tt and 3.99 GHz at fast_cold, so the most sensitive input frequency sat at or above the top of the band.

A divider of this kind locks most easily near twice its free-running frequency, and the required swing rises on both sides. We lowered the free-running frequency by lengthening the loads and lowering the clock current, and widened the locking range by putting more of the tank swing on the gates (narrower clock devices with a larger coupling cap at the same tank load, see "div2_cml: input capacitance over budget").

With the present cell and its 10 fF converter stand-ins, the divider ran free at 3.56 GHz at tt, 3.25 GHz at slow_hot and 3.77 GHz at fast_cold, and the worst smallest input was 0.1 V, at 5.5 GHz at every corner and at 7.5 GHz at slow_hot. The figures with the real converters as loads are in "div2_cml".
