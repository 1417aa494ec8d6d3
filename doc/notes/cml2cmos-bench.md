# cml2cmos: testbench errors met during design

## Quarter-period start kick

The Q sources first used a -90 degree phase, so they started at their minimum and stepped the coupling caps at t = 0. At slow_hot `benches/cml2cmos.sp` showed `out_q` at 49.9% duty and `out_i` at 53.5%, although the two instances are identical. The Q sources now start a quarter period late with zero phase.

## Delay longer than a period

At slow_hot the delay grew past 312.5 ps, and the first version reported `tpd_ps = 10.6` and `skew_ps = 603`. The testbench now takes the output crossing between T/4 and 5T/4 after the input crossing, and wraps the skew into half a period.

## Measuring before the coupling nodes settle

With figures taken from 10 ns, a cell with an eight-unit driver showed `out` at 54.6% and `outb` at 50.6% at slow_hot. The self-bias nodes take about 15 ns to settle there. From 20 ns the same cell read 52.7% and 52.5%, so the testbench now runs 24 ns and measures from 20 ns.

## Failed measurements in the AC plot

After the `ac` run the transient vectors are out of scope, so `failed_measurements` printed empty. It is now printed before the AC analysis.
