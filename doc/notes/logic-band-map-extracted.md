# logic: a healthy drawn core failed its dead-tank check

`make band-map` from the blocks run of the extracted core at tt and `make logic` first gave one failed case of
21, `loss_and_relock`, which found no relock within 20 µs after the plant's map stepped by 130 MHz. We took it
for the size of the step and did not look further at the time.

The cause was the dead-tank check. The first search counted codes 8 and then 4 or 12, and called the tank dead
when those two counts differed by less than 3. The drawn core steps 26 to 45 MHz between codes at vmid over the
three blocks runs (30 to 38 MHz at tt), against about 65 MHz on the schematic core, so four codes are only 2.1
to 3.6 counts apart. With the new map the first search ended in `cal_fail` with cause 1 in one divider start
state of `cold_start`, `mask_count` and `c_bringup` as well, and on the relock of `loss_and_relock`. Those cases
had run in one start state only, which happened to pass.

The search now counts codes 0 and 15 first. They lie 10.3 counts apart at tt, 11.9 at slow_hot and 8.7 at
fast_cold, and the check asks for 4, while a dead tank counts both the same give or take one. The two counts
place the window for the two remaining trials, so the cold start keeps its four counts (note "Control logic").
The committed map is now the extracted core's, every case runs both start states, and `smallest_step` runs a
core whose every step is 26.15 MHz, the smallest of the three runs (bands 13 and 14 at fast_cold). With the
first search's RTL the new bench fails 13 of 28 cases, `cold_start` among them with cause 1 at counts 127
and 129 for codes 8 and 4.
