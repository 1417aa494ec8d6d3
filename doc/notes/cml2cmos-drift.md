# cml2cmos: average drift in long inverter chains

## What was seen

To get more gain at slow_hot we first added stages to the inverter chain. Seven DC-coupled stages in a probe deck at slow_hot (0.4 V pp differential) showed the average of each node walking away from the trip point, from 0.55 V to 0.88 V by the last gain stage, and the predriver stayed at one rail.

Coupling the chain again every second stage, each coupled stage self-biased by its own feedback resistor, still left the last gain stage about 80 mV below the trip point and `out` at 32% duty.

Coupling every stage and biasing all coupled gates from one shared trip-point replica gave a slow relaxation. The averages swung by several hundred mV with a period near 4 ns and the outputs kept stopping. One replica for each stage removed the relaxation, but the fanout-1 stages then settled near 0.6 V pp at slow_hot and the outputs still did not switch fully.

## Cause

An inverter that clips on one side moves its output average away from its trip point, and every DC-coupled stage after it multiplies that shift by its DC gain of about 20. A shared bias node closes a loop through every coupled stage, and its gain in the band between the coupling corner and the stage poles is far above one.

## Fix

We dropped the long chain. The final cell keeps three linear inverter stages behind one self-biased input and gets the missing gain from a differential preamplifier (see "cml2cmos: too little gain at slow_hot").
