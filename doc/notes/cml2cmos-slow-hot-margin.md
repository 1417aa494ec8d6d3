# cml2cmos: duty, small input and input load at slow_hot

## What was seen

The converter with one resistor-loaded pair ahead of the inverter chain had three shortfalls at slow_hot, all schematic runs of the converter deck (then split over three files):

- With its 8.8 µA share of `ib_buf`, the bias cell's slow_hot current, `out` had 54.8% duty and `outb` 54.6% at 0.4 V pp differential input.
- From 0.3 V pp differential at 0.6 V common mode it gave no output.
- Its input capacitance was 13.6 fF with one input driven and the other held, and 17.0 fF when both inputs are driven in antiphase as the divider drives them. The divider's testbench had assumed 10 fF.

## Cause

A probe of every chain node at slow_hot with 8.8 µA showed where the duty error builds up. The self-biased first inverter held 50.7% at `bp`, and each later stage then added 0.6 to 1.7% in the same direction (`cp` 48.5%, `dp` 52.1%, `ep` 46.9%, `out` 54.8%). One edge of the clock is slow at every stage, and each slow edge also slows the next stage's opposite edge. The stages only reach the rails late in the chain (`cp` swung 0.08 to 1.03 V, `dp` 0.12 to 1.03 V with vdd at 1.14 V), so the edges are slow enough for these offsets to matter. The pair alone gained about 2.3 at 3.2 GHz, which is set by its gm against the first inverter's gate, so less input capacitance could not come from a narrower pair without losing the gain.

## What was tried

Each attempt ran the converter deck at slow_hot with 8.8 µA, 0.4 V and 0.3 V inputs, in a scratch copy that loaded the outputs with capacitors in place of the feedback divider.

| Change | Duty at 8.8 µA, 0.4 V | From 0.3 V | Result |
|---|---|---|---|
| none | 54.96% | no output | as seen |
| 4 µm input pair with 7 kΩ loads ahead of the 8 µm pair | 51.96% | toggles, 77.7% | kept, input 8.3 fF |
| as above, first inverter at half width | no output | no output | narrow fingers move the trip point, the chain stalls |
| as above, one inverter pair removed | no output | no output | too little gain |
| input pair, pMOS of every inverter 1.15 times | 57.7% | 70.3% | worse |
| input pair, pMOS of every inverter 0.9 times | 47.1% | 81.4% | overcorrected |
| input pair, both tails about 17% lower | 62.6% | no output | 0.1 mW saved, far too little drive |
| input pair, pMOS of every inverter 0.95 times | 49.5% | 79.8% | kept |

## Fix

A 4 µm input pair on its own 120 µA tail now comes first. Its 7 kΩ loads set the common mode of the 8 µm pair's gates near 0.65 of vdd, so the second pair is DC-coupled and keeps its old bias. The input capacitance dropped to 8.3 to 9.0 fF driven differentially over the three corners. Every inverter finger is now 1.5 µm nMOS and 2.55 µm pMOS, which centres the duty between tt and slow_hot. The results are in the block's main note.

## What stays open

- From 0.3 V pp differential the converter now toggles at slow_hot, but at 79.6% duty. Within 50 ± 3% it needs 0.4 V pp. The divider gives 0.8 V pp or more with the real lane loads (see the divider's main note), so the operating point has twice that margin.
- At slow_hot the duty moves about 1% for 1% of pMOS to nMOS ratio. Mismatch was not run, and a duty-cycle correction loop would be the way to remove this sensitivity.
- The input pair costs 0.14 mW, so the tt power with the lane loads is 3.12 mW against the 3 mW budget.
