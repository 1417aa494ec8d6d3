# The blocks bench

`benches/blocks.py` measures the blocks through sign-off's header and netlist at one corner and feeds the
model with what it measured. It prints every figure of the band, noise, bandwidth, margin and jitter rows.
Every run is on the transistors (the core as extracted from its layout, the other blocks schematic) unless
it says model.

| Step | Run | What it gives |
|---|---|---|
| Band edges | 32 tuning transients in three ngspice processes (core, coil, divider, bias cell; 4.5 ns, 3 ps steps, 16 cycles counted) | f at 0.25·vdd and 0.75·vdd for every code: `fmin_ghz`, `fmax_ghz`, `overlap_pct` |
| Tuning curves | 13 points over the window for each band that holds 6.4 GHz | Kvco as secants, the lock point, `step_mhz`, `accept_mhz` |
| Pump | DC operating points at each `icp` code; `.noise` with both sources on and `out` at the lock point, 10 kHz to 100 MHz | Icp by code, the pump's current noise over the band and its white floor |
| Filter and hold path | `.ac` of the filter with the idle pump, the core's varactors and the monitor; `.noise` at vtune with `hold` high | the five filter values fitted up to 50 MHz, the hold path's noise |
| Charge per pulse | the detector and pump into the filter at fixed phase errors | the Icp that the model takes |
| Oscillator noise | `benches/osc_noise.py`: 24 charge kicks in one transient and `.noise` at 16 points of the cycle | `pn1m_dbc` with each source in the log |
| Model | `model/` with the figures above | `bw_mhz` and `pm_deg` at both Kvco ends of every band that holds 6.4 GHz, `jitter_ps` |
| Masks | four random masks of 8 pairs under the kit's mismatch, seed 7 | spread of Kvco, amplitude and tank peak |

The overlap is taken between neighbours whose joined range touches 6.25 to 6.55 GHz, as a share of the
step between their centres. The accept window in MHz is the tuning curve of the band nearest vmid read at
`vacc_lo` and `vacc_hi`.

A first version fitted a cubic to seven points of each tuning curve. It hid the flat top of the varactor's
curve at slow_hot: the fitted slope stayed above 216 MHz/V where the varactor's own deck gives 161 MHz/V
between 0.8 and 0.855 V. The curve now has thirteen points about 50 mV apart and Kvco is taken as the secant
between neighbours.

A first run of the whole bench took 13 minutes of CPU at tt; the thirteen-point curves add about 3 minutes.

The bench starts its independent runs side by side, at most three ngspice processes at once: the pump's DC
run beside the band edges, the tuning runs split evenly over three processes, then the oscillator noise,
the filter, the charge per pulse, the four masks and the model's cold start as their inputs come in. At tt
one corner went from about 16.5 to 9 minutes of wall time with every figure unchanged (design run of the
schematic core, `build/run/blocks_par-tt.log`). Splitting only by whole bands left one process with two
bands' curves once the resized bank put four bands on 6.4 GHz, so the runs are now split evenly, bands or not.
