# Movement of each tap's rising edge per mV of supply at tt, 27 C, schematic: the in-phase part of a
# fit of each tap's edge wander to 50 mVpp at 20 MHz on vdd, from the ripple bench's waveforms
# (ripple_code0.txt, rotator code 0, delay-line code 88 from its own calibration; 358.1 s of CPU).
# A higher supply moves every edge earlier. The quadrature part is 0.08 ps/mV at t1 to 0.35 ps/mV at
# t8 (the edges lag the ripple by 10 to 14 degrees), which the model leaves out. Rotator code 6 reads
# within 0.01 ps/mV of these. The bench's figure: edge_pp_ps 77.82 at both rotator codes.
# The circuits were those of commit 28b8261; the checkout also held uncommitted work of another
# change on the delayline and rotator benches' search, sweep and duty code, not on their decks.

[run]
command = "signoff sim signoff/lane.toml ripple --corner tt --at temp=27 --out build/signoff/model-4 -j 1"
corner = "tt"
temperature = 27.0
commit = "28b8261"
netlist = "schematic"

[supply]
shift_ps_per_mv = [-0.417, -0.550, -0.691, -0.887, -1.020, -1.148, -1.282, -1.475]
