# Lane bring-up on behavioural stand-ins

We close the whole lane on behavioural stand-ins first and then put the transistor blocks in one at a time, so that a failure points at the block just swapped. The stand-ins are in `benches/behavioural/` under the blocks' own subcircuit names and ports, and no signoff bench reads them.

`python3 -m benches.behavioural.run --transistor rx_term,bias,ctle` builds the netlist from the named blocks in `circuits/` and stand-ins for the rest, writes the tt header (27 °C, 1.8 V) unless a signoff run left one, and runs the pieces of the lane bench (`model/lane.py`) in `build/behavioural/<mix>/`. With the rotator behavioural it uses the ideal phase table (code × 2000/104 ps), and with the delay line behavioural it uses code 128, where its taps are.

## Stand-ins

| Block | Model |
|---|---|
| rx_term | 50 Ω a side to an ideal 1.1 V centre tap |
| bias | two 50 µA sources from vdd |
| ctle | zero at 170 MHz and pole at 2.5 GHz in long mode (14 dB at 1 GHz over DC by calculation), flat in short mode, two poles at 3 GHz, DC gain 1, 1.1 V common mode behind 500 Ω a side, 12 kΩ on its bias input |
| sampler | XSPICE flop on the rising clock edge, sign(inp − inn), 100 ps to q |
| demux | XSPICE flops: s1..s4 on t8, s5..s8 on the next t4, clk250 from t1, older period kept on rising clk250, all 16 launched on falling clk250 |
| rotator | angle decoded from sa, sb and w as in `model/rotator_map.py`, ph0 delayed by code × 2 ns/104 in seven switched lossless lines |
| delayline | nine lossless 250 ps lines whatever the code. pd_fine and pd_coarse are those of a line with 250 ps × 328/(200 + code) a stage, so a calibration loop settles at 128 |

## Runs

All runs are at tt, 27 °C, 1.8 V, schematic blocks where named, 360 PRBS7 bits a channel (long channel in long mode, short channel in short mode), compared after 40 ns. The first six runs chose the rotator code from the peak of an isolated pulse at the CTLE output. The lane bench then changed to the middle of the eye that the pulse gives by superposition, and the later runs use that.

| Mix (transistor blocks) | Hand-off | Errors | Compared bits | Rotator codes (long, short) | Vote balance (long, short) | Run time |
|---|---|---|---|---|---|---|
| none | pulse peak | 0 | 576 | 21, 21 | −0.01, −1.00 | 19 s |
| rx_term | pulse peak | 0 | 576 | 21, 21 | −0.01, −1.00 | 19 s |
| rx_term, bias | pulse peak | 0 | 560 | 21, 21 | −0.01, −1.00 | 19 s |
| rx_term, bias, ctle | pulse peak | 0 | 568 | 22, 96 | −0.01, −1.00 | 28 s |
| rx_term, bias, ctle, sampler | pulse peak | 0 | 560 | 49, 44 | −1.00, −1.00 | 1.6 min |
| rx_term, bias, ctle, sampler, demux | pulse peak | 0 | 560 | 49, 97 | −1.00, −1.00 | 4.2 min |
| none | eye middle | 0 | 568 | 20, 96 | −0.01, −0.03 | 19 s |
| rx_term, bias, ctle | eye middle | 0 | 568 | 21, 91 | −0.01, −0.11 | 28 s |
| rx_term, bias, ctle, sampler, demux, rotator | eye middle | 0 | 568 | 31, 53 | −0.01, −1.00 | 8.2 min |
| all seven | eye middle | not run to the end | | 21, 65 | | over 10 min a channel |

The transistor rotator's phase table (`phase_table()` of the rotator bench, with the delay-line stand-in as its load) is monotonic, with steps of 16.8 to 21.4 ps. It is kept as `phase_table.txt` in that run's folder.

The all-transistor run took the delay-line code from `calibrate()` of the delay-line bench (code 87) and the rotator table above. Its clock run placed the data taps 525, 536, 533 and 408 ps apart (t1 to t3 to t5 to t7 and on to the next t1), so eight stages are about 2125 ps against the 2000 ps period and the wrap spacing carries the whole error, the case of the design review's DR-6. Its two lane transients did not finish within the 10-minute limit that `run.py` sets on each (10.5 CPU minutes or more each, at 360 bits), so the all-transistor lane has no error count yet.

The all-transistor lane was then closed in the signoff lane bench itself, where each corner finds its own
codes. In the clean-clone CI run of commit 5bbfe05 (and again in that of 242ce33) it gave 0 errors in 568, 560 and 568 compared bits at
tt, ss and ff (schematic, 360 bits a channel, 1.4 to 1.5 CPU seconds a bit). The earlier all-transistor
stand-in run had been stopped by its 10-minute cap before it gave a count.

## Failures

**Sampler qb nets short the rotator selects.** The first run on stand-ins aligned no lag. clk250 had edges 0.9 to 4.2 ns apart, because the rotator's side-B select moved with the data. `circuits/lane.spice` names sampler k's qb output `sbk`, so samplers 1 to 3 drive the lane ports sb1, sb2 and sb3, which the rotator reads as its side-B selects. The fix is to name those nets apart from the ports (for example `qb1` .. `qb8`). Until `circuits/lane.spice` changes, `run.py` runs a copy with those nets renamed and says so.

**The vote balance reads −1 on the short channel.** With the pulse-peak hand-off, the short channel's peak lies 60 ps after the middle of the pulse's half-height points, and with no noise every transition then votes late, so the balance is −1 with zero errors. The eye-middle hand-off brings it to −0.03 on stand-ins and −0.11 with the transistor CTLE. With the transistor samplers it reads −1 again on the short channel (still zero errors), which points at the samplers' aperture delay, taken as zero in the hand-off. In a noiseless transient the balance only says which side of the crossings the edge samplers sit on, not how far.

**The rotator phase table is in ps and the tap time in seconds.** `main()` of the lane bench passes `phase_table()` (ps) and `clock_times()` (s) to `choose_code()` together. `run.py` scales the table by 1e-12 before the call.

**Calibrated delay line is long by about 6 %.** See the all-transistor run above. The code comes from the delay-line bench's own clock driver and loads, not from the lane.

**clk250 comes from t8 in the transistor demux.** The port table derives clk250 from tap 1, while `circuits/demux.spice` divides t8 so that its edges sit 1 ns from the word change. The lane reads words on rising clk250 either way, and the demux swap ran without error.

**The sampler aperture run stopped with "timestep too small" at ff.** The lane bench measures the sampler's
aperture delay by flipping its input ever closer to the clock edge. With 2 ps steps ngspice failed at a
breakpoint next to a flip, at ff in the first CI run. The run now uses 5 ps steps and gear integration, and
40 fF of wire load on the sampler inputs as in the lane. It gives 8.6, 15.7 and 29.1 ps at ff, tt and ss.
