# div2_cml: latches lost their state in the first cell

The first cell had loads of about 300 Ω (rppd 2 µm by 2.2 µm), 14 µm clock devices, 8 µm data pairs and 6 µm hold pairs. In `benches/div2_cml.sp` at tt the outputs started from the preset (0.3 V differential) and fell to zero difference within about 100 ps. After that both outputs of each latch moved together at the clock rate, and nothing was divided.

The cause was the gain of the hold pair. At balance each hold device carried about 55 µA per µm, where the sg13_lv_nmos gives a gm/Id of only about 6 per volt, so gm times the 300 Ω load was near 0.6. Below 1 the pair cannot regenerate, and the data pair cannot pass a full swing either.

We doubled the loads (rppd 1 µm wide) and widened the hold pairs to 12 µm, so each hold device runs at a lower density with gm/Id near 10 per volt. The hold pair now has gm R of about 1.3 at balance. The present cell uses 670 Ω loads (1 µm by 2.3 µm) and gives 1.05 V pp differential at tt in `benches/div2_cml.sp`.
