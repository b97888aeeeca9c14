# Resolve curve: the smallest input never flips the latch at ff -40 °C

The lane bench measures the sampler's resolve time against input amplitude with the sampler bench's
deck, its input alternating in sign each cycle, from 0.3 to 300 mV. At ff -40 °C (schematic) the run at
0.3 mV failed: q and qb never rose after the clock edges that should have flipped them, the deck's
measures ran out of their windows, and the whole lane bench stopped.

## Cause

The SR latch keeps up to 0.7 mV of hysteresis over the corners (note "Sampler: hysteresis from the SR
latch set devices"). An input that alternates by 0.3 mV stays inside it, so the sampler repeats its last
decision and the outputs never change. At tt the same input decides in 0.393 ns.

## Fix

The resolve time is now read from the deck's waveforms (`benches.blocks.resolve_from`), with the same
edges and windows as the deck's measures: it reads 0.393454 to 0.228125 ns from 0.3 to 300 mV at tt,
exactly as the measures did. An amplitude below 1 mV that does not flip the latch leaves the curve, and
the bench says so. The model then extends the curve below its smallest point along the latch's
regeneration, and its 1 mV rms of sampler noise already covers inputs that small. From 1 mV up, an
amplitude that does not decide still fails the bench. At ff -40 °C the curve starts at 1 mV (0.271 ns).
