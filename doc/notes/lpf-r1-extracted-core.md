# lpf: bandwidth under 3 MHz at slow_hot with the extracted core

On the extracted core with its resized bank, four bands hold 6.4 GHz at every corner instead of two, and at
slow_hot band 9 locks at 0.798 V, near the top of the window, where its Kvco over the window falls to
188 MHz/V (192 MHz/V at worst before). The blocks bench gave a bandwidth of 2.954 MHz at that end against
the row's 3 MHz (design run at slow_hot, the core with its short resistors still in segments; model), and
3.15 to 4.52 MHz elsewhere.

R1 sets the bandwidth, which grows about as R1 here, so R1 went from 13.35 to 13.9 kΩ (51.7 to 53.8 µm of
rppd). The fault that shortens R1 tenfold was moved to the new length.

The redesigned core's Kvco at lock is about 15% lower, in proportion to its smaller coil, which put the
bandwidth at the smallest Kvco at 3.07 MHz at tt with 13.9 kΩ, and slow_hot's smallest Kvco is lower still. R1 is now 15.3 kΩ:
3.30, 3.06 and 3.07 MHz at tt, slow_hot and fast_cold, with the margin at 55.7° or more (blocks design runs
of that change, model).
