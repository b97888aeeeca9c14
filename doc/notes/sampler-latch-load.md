# Sampler: SR latch load that followed the latch state

The first sampler never flipped for a 10 mV input that alternated in sign. Every decision repeated the previous one, so the sampler bench found no rising q at tt (schematic, `signoff sim signoff/lane.toml sampler --corner tt`).

The cause was the NAND SR latch. The NMOS driven by xp sat at the top of its NAND stack, under the output. With q low its channel was tied to vss through the lower device and loaded xp with its whole gate capacitance. On the other side the same device sat above an off device, nearly cut off, and loaded xn far less. The latch nodes therefore fell at different rates according to the stored bit, which acted as an offset of more than 10 mV towards the previous decision.

We moved the NMOS driven by xp and xn to the vss end of each stack. Each is then fully on with its channel at vss whatever the stored bit is, and the sampler resolves both signs.
