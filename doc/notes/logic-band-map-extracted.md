# logic: loss_and_relock failed on the extracted core's band map

`make band-map` from the blocks run of the extracted core at tt (bands 38 MHz apart instead of 65) and
`make logic` gave one failed case of 21. In `loss_and_relock` the plant's map steps by 130 MHz, about three
and a half of the new steps, and the logic did not report lock again within 20 µs. The case was written for
a step of two bands of the old map.

Not investigated. The committed map is still the one from the schematic core before the layout, on which
every case passes, and `logic_band_map` in `signoff/pending` records the gap.
