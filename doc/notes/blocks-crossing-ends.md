# blocks: the loop at the crossing rows' other temperature ends

The crossing rows run the blocks bench at slow_hot's process and supply at −40 °C and at fast_cold's at
105 °C. Both failed in `signoff sim` (design runs of this change) and in the clean-clone CI of f1bee12.

- Slow and cold: the bench stops at its own check of the filter fit, 2.07% rms against the 2% that
  `model/filter.py` accepts, so it prints no bandwidth or margin. The cause was not traced. The filter
  model is fitted to an `.ac` run that includes the varactors' channels and the monitor's inputs, and their
  capacitance moves at −40 °C. The same run showed band 0 at 7.009 GHz at 0.75·vdd, which the feedback
  chain does not divide there (pending `div16_tspc_chain_slow_cold`).
- Fast and hot: bandwidth is 2.76 to 3.56 MHz over the two Kvco ends of both bands that hold 6.4 GHz, so
  the smallest Kvco falls below 3 MHz. The margin is 60.3 to 62.1°.

Not fixed. The check's limit stays at 2%. Both rows, `bandwidth_crossings` and `phase_margin_crossings`, are on
the pending list with these figures.
