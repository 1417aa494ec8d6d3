# Bias: testbench figures taken from the wrong vectors

Two faults in the first `benches/bias.sp` gave wrong figures without an error.

- `meas tran vmid avg v(vmid)` made a scalar named `vmid`, and from then on `v(vmid)` in `let` lines read that scalar and not the node. The settling test on `vmid` then found no band exit. The testbench now names its results `vmid_final` and so on, resets every `meas` target before the measurement and reports a missing exit instead of using a stale value.
- `vdd` in the control section is the node vector of the supply, not the `.param`, so `p_core_mw` came out as a whole vector. The power now uses the measured average of `v(vdd)`.
