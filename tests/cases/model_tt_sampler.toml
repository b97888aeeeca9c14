# Sampler at tt, 27 C, schematic. Resolve time against input amplitude: the sampler bench's deck
# (benches/sampler.sp: one sampler clocked through a tap-buffer copy, its input alternating in sign each
# cycle, the demux's input stand-in as load) with vd set to each amplitude, run as scratch decks on the
# tt 27 C header of the rotator run named below and the lane's cells, 6.4 s of CPU in all; 10 mV gives
# 0.2838 ns there, and the clock is high for 0.966 ns. Aperture delay: benches.lane.sampler_aperture
# (the deck of the lane bench's aperture_ps) run by a scratch script on the same header and cells, in
# a run of 180.6 s of CPU with four pulse decks.
# The circuits were those of commit 28b8261; the checkout also held uncommitted work of another
# change on the delayline and rotator benches' search, sweep and duty code, not on their decks.

[run]
command = "scratch decks of benches/sampler.sp and benches.lane.sampler_aperture on the header of signoff sim signoff/lane.toml rotator --corner tt --at temp=27 --out build/signoff/model-1"
corner = "tt"
temperature = 27.0
commit = "28b8261"
netlist = "schematic"

[sampler]
amplitude_mv = [0.3, 1.0, 3.0, 10.0, 30.0, 100.0, 300.0]
resolve_ns = [0.393454, 0.347589, 0.315410, 0.283772, 0.258179, 0.238102, 0.228125]
aperture_ps = 15.53
