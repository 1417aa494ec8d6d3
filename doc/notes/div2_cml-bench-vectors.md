# div2_cml: testbench figures missing or printed as tables

Three faults in the first `benches/div2_cml.sp` lost figures without stopping the run.

- `print` with several scalar vectors after a transient printed a table against time instead of `name = value` lines, so the runner found nothing. Every figure is now printed with `echo "name = $&name"`.
- A vector made with `let` before a `tran` belongs to the plot that was current then. After the next `tran` it was not found (`&min_amp_v: no such variable`). Results that must outlive a run are now shell variables made with `set`, and all other figures are computed and printed in the plot of their own run.
- The band-edge loop used `if $f < 6e9` to choose which figure to set, and `ok_5p5` never appeared. We did not find out whether the test or the plot scope was at fault. The two band edges are now written out as two blocks.

Every `meas` target is set to -1 or 0 in the current plot before the measurement, so a failed measurement gives a failing figure and never a stale one.
