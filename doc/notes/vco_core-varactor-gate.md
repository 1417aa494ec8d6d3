# vco_core: varactor gate over 1.45 V at fast_cold

The first varactor (170 fF coupling cap, gate biased at 0.79 vdd through 10 kohm) reached 1.56 V from gate to bulk at fast_cold with vtune at 0.9 V (scratch peak deck, code 0). At that vtune the varactor is depleted, so almost all of the tank swing reaches the gate through the coupling cap, on top of a gate bias of about 1.0 V.

We lowered the gate bias to 0.65 vdd (divider of 80 k and 150 k) and the coupling cap to 120 fF. The gate peak is now 1.33 V (`benches/vco_core_peaks.sp`, fast_cold). The lower bias moves the C-V step down in vtune, but the gate swing spreads it across the 0.3 to 0.9 V range, so Kvco stays near 200 MHz/V at tt.
