# Bias: vmid from the string

`vmid` feeds the pump's hold gate, which ties the filter node to it during reset and test hold, and the filter's own hold switch. At start-up the filter's C1 (up to 24 pF behind 18 kΩ) must charge from vss to vmid.

## Passive tap

The first string cell took `vmid` straight from the centre tap, 6 kΩ of Thevenin resistance. The source, the hold gate and R1 form one divider, so `vmid` sags by about a quarter of the filter's error while C1 charges, and it would come within 3 mV only about 2.5 µs after `en` (estimate from the time constants). That breaks the 1 µs settling of the block. The tap's own noise is 10 nV/√Hz at tt.

## Buffer attempts

All figures are schematic runs of `benches/bias.sp` or of a loop-gain deck in the run folder, at tt unless stated.

- The first follower had its inputs swapped. The mirror's output side sensed `vmid`, so the loop was positive and `vmid` latched at 0 V.
- With an 8/1 µm nMOS pair at 10 µA a side and a 4/1 µm pMOS mirror, `vmid` noise at 1 MHz was 23 nV/√Hz. The mirror and the pair gave about 9 nV/√Hz each, the string 10 nV/√Hz.
- A 2/2 µm mirror, chosen for low gm, needed 0.82 V of source-gate voltage at 10 µA and pushed the input pair into triode. The operating point failed.
- With 20 µA a side, 32/2 µm inputs and an 8/2 µm mirror the noise fell to 16.6 nV/√Hz, but at slow_hot the input devices sat at the edge of saturation. The DC loop gain fell to 38 dB and `vmid` sagged 18 mV while the filter charged, so the block settled in 1.78 µs. A 16/2 µm mirror restored the headroom (0.43 µs, 1 mV sag).
- Without a load capacitor the loop had 45° to 49° of phase margin, because the 15 kΩ zero resistor keeps the gain up at high frequency. 1 pF on `vmid` gives 70° at tt with no load and more with the hold path.

The kept buffer leaves 21 to 24 nV/√Hz at 105 °C, a little over the 20 nV/√Hz aim, as listed in the main bias note.
