# Loop closed on behavioural blocks first

Before any transistor block was in the loop, we closed it with the behavioural stand-ins of
`benches/behave/` (an integrating oscillator at 6.4 GHz and 190 MHz/V, XSPICE flip-flops for the PFD and the
dividers, a switched 300 uA pump) around the transistor loop filter and the transistor `div2_clk` pair.

Run: `python3 benches/loop.py --corner tt --behave bias,pfd,cp,vco_core,coil,div2_cml,cml2cmos,div16_tspc,vtune_mon --cycles 40`
(schematic with behavioural blocks, tt).

- The starting error of 37.8 ps fell to zero in 11 reference cycles with a small undershoot, and the last ten
  cycles held within 4.2 ps (static error -2.8 ps from the behavioural reset delay).
- 132,116 time points took 203 s of CPU, most of it in the XSPICE event queue.

Two faults of the bench were found on the way:

- The behavioural oscillator's phase integrator found a DC solution of 6.4e12 cycles, because its current
  flowed into a capacitor with only a leak resistor in the operating point. Its current is now zero at time
  zero, so the integrator starts from zero.
- ngspice writes two samples at one instant at a breakpoint, which the waveform reader refused as time that
  does not increase. The reader now keeps the later of two samples at the same time; a test covers it.

The per-block stand-ins of this bring-up and the bench's `--behave` option were removed once every block ran
on transistors and their ports had moved on. The settling run of the loop bench now uses one stand-in for the
oscillator and the feedback dividers together.
