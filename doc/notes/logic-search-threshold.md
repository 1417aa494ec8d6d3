# logic: the search kept the faster band

The first search kept a trial bit only when the window counted more than 128. It then ends on the slowest
band that still counts 129 or more, whose frequency at vmid lies anywhere from 6.40 GHz to a step plus a
count above it (about 6.52 GHz with a 65 MHz step). Such a band locks up to 115 MHz, 0.46 V at 250 MHz/V,
below vmid, outside the wide window, so the retry had to repair what the search could have got right. We
saw it in the first logic bench run of the first accept-window map, where the search ended on band 8 (6.465 GHz
at vmid, so its lock point lay 0.54 V below vmid at 120 MHz/V) instead of band 9, 25 MHz from 6.4 GHz.

The bit is now kept at 128 or more. The search ends on the slowest band that is not slow, which lies from
a count below 6.4 GHz to a step above it, so the lock point is within about 50 to 65 MHz of vmid either way
and the accept window with one retry covers it. The search that counts codes 0 and 15 first keeps the same
rule within the four codes it places. On the extracted core's map at tt it ends on band 6 in one divider start
state and band 7 in the other, which hold 6.4 GHz at 0.59 and 0.73 V (logic bench, `cold_start`, run folder
`build/run/logic_h/tt`).
