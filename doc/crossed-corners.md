# Crossed corners

Written by tools/crossed.py from the runs named below (`make crossed` and `make lane-crossed`, outside CI, schematic). The locked corners of CI stay as they are. These runs cross slow and cold, fast and hot at low supply, and the kit's resistor and capacitor corners against the transistor corner.

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_cold | ss, 1.71 V, -40 °C, high resistors and capacitors |
| ff_hot_low | ff, 1.71 V, 125 °C, low resistors and capacitors |
| ss_low_rc | ss, 1.71 V, low resistors and capacitors, -40 and 125 °C |
| ff_high_rc | ff, 1.89 V, high resistors and capacitors, -40 and 125 °C |

### ss_cold

`signoff sim signoff/crossed/lane.toml ctle sampler demux rotator delayline startup --corner ss_cold --at temp=-40`

Benches in this run: ctle, delayline, demux, rotator, sampler, startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 1 GHz over DC, long mode, pad included | at least 12 | 16.562 | dB | ss_cold temp=-40.0 | 16.562 | 16.562 | met on the schematic |
| CTLE boost at 1 GHz over DC, short mode, pad included | at most 4 | 0.07357 | dB | ss_cold temp=-40.0 | 0.07357 | 0.07357 | met on the schematic |
| Sampler decision time for 10 mV differential | at most 1 | 0.37274 | ns | ss_cold temp=-40.0 | 0.37274 | 0.37274 | met on the schematic |
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 17.789 | ps | ss_cold temp=-40.0 | 17.789 | 17.789 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 21.215 | ps | ss_cold temp=-40.0 | 21.215 | 21.215 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 0.569 | deg | ss_cold temp=-40.0 | 0.569 | 0.569 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 | 13.59 | ps | ss_cold temp=-40.0 | 13.59 | 13.59 | met on the schematic |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | ss_cold temp=-40.0 | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | ss_cold temp=-40.0 | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | ss_cold temp=-40.0 | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.843 | ns | ss_cold temp=-40.0 | 1.843 | 1.843 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.6765 | ns | ss_cold temp=-40.0 | 0.6765 | 0.6765 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 |  | % |  |  |  | not measured |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 |  | % |  |  |  | not measured |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 |  | ns |  |  |  | not measured |
| Rotator: least clk_rot duty over six mismatch seeds at code 0 | at least 23 | 42.767 | % | ss_cold temp=-40.0 | 42.767 | 42.767 | met on the schematic |
| Rotator: greatest clk_rot duty over six mismatch seeds at code 0 | at most 67 | 52.762 | % | ss_cold temp=-40.0 | 52.762 | 52.762 | met on the schematic |
| Delay line: least duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at least 23 | 41.33 | % | ss_cold temp=-40.0 | 41.33 | 41.33 | met on the schematic |
| Delay line: greatest duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at most 67 | 51.62 | % | ss_cold temp=-40.0 | 51.62 | 51.62 | met on the schematic |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: samples of seven (nominal and six seeds) that pass no edge to t9 at code 0 | at most 0 | 1 |  | ss_cold temp=-40.0 | 1 | 1 | missed on the schematic |
| Delay line: spans between changes of t9_div that do not hold exactly eight rises of t9, over every run of the bench | at most 0 | 0 |  | ss_cold temp=-40.0 | 0 | 0 | met on the schematic |
| Delay line: largest tap error after a step of one code either way from the calibrated code, over seven samples | at most 15 | 2.09 | ps | ss_cold temp=-40.0 | 2.09 | 2.09 | met on the schematic |
| Delay line: largest settled step of the eight-stage delay a code, codes near each sample's lock | at most 8 | 3.78 | ps | ss_cold temp=-40.0 | 3.78 | 3.78 | met on the schematic |
| Delay line: least settled step of the eight-stage delay a code, codes near each sample's lock (monotonic when not negative) | at least 0 | 1.99 | ps | ss_cold temp=-40.0 | 1.99 | 1.99 | met on the schematic |

### ff_hot_low

`signoff sim signoff/crossed/lane.toml ctle sampler demux rotator delayline startup --corner ff_hot_low --at temp=125`

Benches in this run: ctle, delayline, demux, rotator, sampler, startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 1 GHz over DC, long mode, pad included | at least 12 | 13.06 | dB | ff_hot_low temp=125.0 | 13.06 | 13.06 | met on the schematic |
| CTLE boost at 1 GHz over DC, short mode, pad included | at most 4 | -0.18373 | dB | ff_hot_low temp=125.0 | -0.18373 | -0.18373 | met on the schematic |
| Sampler decision time for 10 mV differential | at most 1 | 0.26134 | ns | ff_hot_low temp=125.0 | 0.26134 | 0.26134 | met on the schematic |
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 17.915 | ps | ff_hot_low temp=125.0 | 17.915 | 17.915 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 21.688 | ps | ff_hot_low temp=125.0 | 21.688 | 21.688 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 0.627 | deg | ff_hot_low temp=125.0 | 0.627 | 0.627 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 |  | ps |  |  |  | not measured |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | ff_hot_low temp=125.0 | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | ff_hot_low temp=125.0 | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | ff_hot_low temp=125.0 | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.9069 | ns | ff_hot_low temp=125.0 | 1.9069 | 1.9069 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.7404 | ns | ff_hot_low temp=125.0 | 0.7404 | 0.7404 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 |  | % |  |  |  | not measured |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 |  | % |  |  |  | not measured |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 |  | ns |  |  |  | not measured |
| Rotator: least clk_rot duty over six mismatch seeds at code 0 | at least 23 | 47.154 | % | ff_hot_low temp=125.0 | 47.154 | 47.154 | met on the schematic |
| Rotator: greatest clk_rot duty over six mismatch seeds at code 0 | at most 67 | 51.406 | % | ff_hot_low temp=125.0 | 51.406 | 51.406 | met on the schematic |
| Delay line: least duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at least 23 |  | % |  |  |  | not measured |
| Delay line: greatest duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at most 67 |  | % |  |  |  | not measured |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: samples of seven (nominal and six seeds) that pass no edge to t9 at code 0 | at most 0 |  |  |  |  |  | not measured |
| Delay line: spans between changes of t9_div that do not hold exactly eight rises of t9, over every run of the bench | at most 0 |  |  |  |  |  | not measured |
| Delay line: largest tap error after a step of one code either way from the calibrated code, over seven samples | at most 15 |  | ps |  |  |  | not measured |
| Delay line: largest settled step of the eight-stage delay a code, codes near each sample's lock | at most 8 |  | ps |  |  |  | not measured |
| Delay line: least settled step of the eight-stage delay a code, codes near each sample's lock (monotonic when not negative) | at least 0 |  | ps |  |  |  | not measured |

### ss_low_rc

`signoff sim signoff/crossed/lane.toml ctle sampler demux rotator delayline startup --corner ss_low_rc`

Benches in this run: ctle, delayline, demux, rotator, sampler, startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 1 GHz over DC, long mode, pad included | at least 12 | 13.173 | dB | ss_low_rc temp=125 | 13.173 | 14.113 | met on the schematic |
| CTLE boost at 1 GHz over DC, short mode, pad included | at most 4 | 0.05101 | dB | ss_low_rc temp=125 | 0.048325 | 0.05101 | met on the schematic |
| Sampler decision time for 10 mV differential | at most 1 | 0.37274 | ns | ss_low_rc temp=-40 | 0.36752 | 0.37274 | met on the schematic |
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 16.1 | ps | ss_low_rc temp=-40 | 16.1 | 18.516 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 23.613 | ps | ss_low_rc temp=-40 | 21.69 | 23.613 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 1.275 | deg | ss_low_rc temp=-40 | 0.492 | 1.275 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 |  | ps |  |  |  | not measured |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | ss_low_rc | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | ss_low_rc | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | ss_low_rc | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.843 | ns | ss_low_rc | 1.843 | 1.843 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.6765 | ns | ss_low_rc | 0.6765 | 0.6765 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 |  | % |  |  |  | not measured |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 |  | % |  |  |  | not measured |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 |  | ns |  |  |  | not measured |
| Rotator: least clk_rot duty over six mismatch seeds at code 0 | at least 23 | 45.864 | % | ss_low_rc temp=-40 | 45.864 | 46.244 | met on the schematic |
| Rotator: greatest clk_rot duty over six mismatch seeds at code 0 | at most 67 | 51.326 | % | ss_low_rc temp=-40 | 50.757 | 51.326 | met on the schematic |
| Delay line: least duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at least 23 |  | % |  |  |  | not measured |
| Delay line: greatest duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at most 67 |  | % |  |  |  | not measured |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: samples of seven (nominal and six seeds) that pass no edge to t9 at code 0 | at most 0 |  |  |  |  |  | not measured |
| Delay line: spans between changes of t9_div that do not hold exactly eight rises of t9, over every run of the bench | at most 0 |  |  |  |  |  | not measured |
| Delay line: largest tap error after a step of one code either way from the calibrated code, over seven samples | at most 15 |  | ps |  |  |  | not measured |
| Delay line: largest settled step of the eight-stage delay a code, codes near each sample's lock | at most 8 |  | ps |  |  |  | not measured |
| Delay line: least settled step of the eight-stage delay a code, codes near each sample's lock (monotonic when not negative) | at least 0 |  | ps |  |  |  | not measured |

### ff_high_rc

`signoff sim signoff/crossed/lane.toml ctle sampler demux rotator delayline startup --corner ff_high_rc`

Benches in this run: ctle, delayline, demux, rotator, sampler, startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 1 GHz over DC, long mode, pad included | at least 12 | 15.459 | dB | ff_high_rc temp=125 | 15.459 | 16.614 | met on the schematic |
| CTLE boost at 1 GHz over DC, short mode, pad included | at most 4 | -0.2466 | dB | ff_high_rc temp=-40 | -0.32099 | -0.2466 | met on the schematic |
| Sampler decision time for 10 mV differential | at most 1 | 0.23374 | ns | ff_high_rc temp=125 | 0.21539 | 0.23374 | met on the schematic |
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 13.964 | ps | ff_high_rc temp=-40 | 13.964 | 18.295 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 25.122 | ps | ff_high_rc temp=-40 | 21.766 | 25.122 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 0.781 | deg | ff_high_rc temp=-40 | 0.371 | 0.781 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 | 15.14 | ps | ff_high_rc temp=-40 | 11.75 | 15.14 | met on the schematic |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | ff_high_rc | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | ff_high_rc | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | ff_high_rc | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.9181 | ns | ff_high_rc | 1.9181 | 1.9181 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.7661 | ns | ff_high_rc | 0.7661 | 0.7661 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 |  | % |  |  |  | not measured |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 |  | % |  |  |  | not measured |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 |  | ns |  |  |  | not measured |
| Rotator: least clk_rot duty over six mismatch seeds at code 0 | at least 23 | 44.096 | % | ff_high_rc temp=-40 | 44.096 | 45.422 | met on the schematic |
| Rotator: greatest clk_rot duty over six mismatch seeds at code 0 | at most 67 | 52.94 | % | ff_high_rc temp=125 | 52.793 | 52.94 | met on the schematic |
| Delay line: least duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at least 23 | 42.46 | % | ff_high_rc temp=-40 | 42.46 | 44 | met on the schematic |
| Delay line: greatest duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at most 67 | 51.78 | % | ff_high_rc temp=-40 | 51.77 | 51.78 | met on the schematic |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 | 0 |  | ff_high_rc temp=-40 | 0 | 0 | met on the schematic |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 | 0 |  | ff_high_rc temp=125 | 0 | 0 | met on the schematic |
| Delay line: samples of seven (nominal and six seeds) that pass no edge to t9 at code 0 | at most 0 | 0 |  | ff_high_rc temp=-40 | 0 | 0 | met on the schematic |
| Delay line: spans between changes of t9_div that do not hold exactly eight rises of t9, over every run of the bench | at most 0 | 0 |  | ff_high_rc temp=-40 | 0 | 0 | met on the schematic |
| Delay line: largest tap error after a step of one code either way from the calibrated code, over seven samples | at most 15 | 5.15 | ps | ff_high_rc temp=-40 | 2.24 | 5.15 | met on the schematic |
| Delay line: largest settled step of the eight-stage delay a code, codes near each sample's lock | at most 8 | 6.56 | ps | ff_high_rc temp=-40 | 4.93 | 6.56 | met on the schematic |
| Delay line: least settled step of the eight-stage delay a code, codes near each sample's lock (monotonic when not negative) | at least 0 | 2.85 | ps | ff_high_rc temp=-40 | 2.85 | 3.13 | met on the schematic |

### lane_ss_cold

`signoff sim signoff/crossed/lane.toml lane --corner ss_cold` left no results table (build/signoff/crossed/lane_ss_cold/spec/table.md missing): the run failed or was not made.

### lane_ff_hot_low

`signoff sim signoff/crossed/lane.toml lane --corner ff_hot_low` left no results table (build/signoff/crossed/lane_ff_hot_low/spec/table.md missing): the run failed or was not made.

### ss_cold_startup

`signoff sim signoff/crossed/lane.toml startup --corner ss_cold --at temp=-40`

Benches in this run: startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0.0001 | % | ss_cold temp=-40.0 | 0.0001 | 0.0001 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0001 | % | ss_cold temp=-40.0 | 0.0001 | 0.0001 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 750.51 | ns | ss_cold temp=-40.0 | 750.51 | 750.51 | met on the schematic |

### ff_hot_low_startup

`signoff sim signoff/crossed/lane.toml startup --corner ff_hot_low --at temp=125`

Benches in this run: startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0 | % | ff_hot_low temp=125.0 | 0 | 0 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0003 | % | ff_hot_low temp=125.0 | 0.0003 | 0.0003 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 632.27 | ns | ff_hot_low temp=125.0 | 632.27 | 632.27 | met on the schematic |

### ss_low_rc_startup

`signoff sim signoff/crossed/lane.toml startup --corner ss_low_rc`

Benches in this run: startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0.0001 | % | ss_low_rc temp=-40 | 0 | 0.0001 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0003 | % | ss_low_rc temp=125 | 0.0001 | 0.0003 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 832.59 | ns | ss_low_rc temp=125 | 792.64 | 832.59 | met on the schematic |

### ff_high_rc_startup

`signoff sim signoff/crossed/lane.toml startup --corner ff_high_rc`

Benches in this run: startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0.0001 | % | ff_high_rc temp=-40 | 0.0001 | 0.0001 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0002 | % | ff_high_rc temp=125 | 0.0001 | 0.0002 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 491.73 | ns | ff_high_rc temp=125 | 469.97 | 491.73 | met on the schematic |

### ff_hot_low_delayline

`signoff sim signoff/crossed/lane.toml delayline --corner ff_hot_low --at temp=125`

Benches in this run: delayline.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampler clock spacing error from 250 ps after calibration | at most 30 | 10.61 | ps | ff_hot_low temp=125.0 | 10.61 | 10.61 | met on the schematic |
| Delay line: least duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at least 23 | 45.63 | % | ff_hot_low temp=125.0 | 45.63 | 45.63 | met on the schematic |
| Delay line: greatest duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at most 67 | 50.29 | % | ff_hot_low temp=125.0 | 50.29 | 50.29 | met on the schematic |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: samples of seven (nominal and six seeds) that pass no edge to t9 at code 0 | at most 0 | 0 |  | ff_hot_low temp=125.0 | 0 | 0 | met on the schematic |
| Delay line: spans between changes of t9_div that do not hold exactly eight rises of t9, over every run of the bench | at most 0 | 0 |  | ff_hot_low temp=125.0 | 0 | 0 | met on the schematic |
| Delay line: largest tap error after a step of one code either way from the calibrated code, over seven samples | at most 15 | 1.15 | ps | ff_hot_low temp=125.0 | 1.15 | 1.15 | met on the schematic |
| Delay line: largest settled step of the eight-stage delay a code, codes near each sample's lock | at most 8 | 5.66 | ps | ff_hot_low temp=125.0 | 5.66 | 5.66 | met on the schematic |
| Delay line: least settled step of the eight-stage delay a code, codes near each sample's lock (monotonic when not negative) | at least 0 | 2.86 | ps | ff_hot_low temp=125.0 | 2.86 | 2.86 | met on the schematic |

### ss_low_rc_delayline

`signoff sim signoff/crossed/lane.toml delayline --corner ss_low_rc --at temp=-40`

Benches in this run: delayline.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampler clock spacing error from 250 ps after calibration | at most 30 | 12.27 | ps | ss_low_rc temp=-40.0 | 12.27 | 12.27 | met on the schematic |
| Delay line: least duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at least 23 | 44.27 | % | ss_low_rc temp=-40.0 | 44.27 | 44.27 | met on the schematic |
| Delay line: greatest duty of taps 1 to 8 over the nominal and six mismatch seeds at their calibrated codes | at most 67 | 50.49 | % | ss_low_rc temp=-40.0 | 50.49 | 50.49 | met on the schematic |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: codes of 256 that pass no edge to t9, nominal, each held in turn from code 255 down | at most 0 |  |  |  |  |  | not measured |
| Delay line: samples of seven (nominal and six seeds) that pass no edge to t9 at code 0 | at most 0 | 0 |  | ss_low_rc temp=-40.0 | 0 | 0 | met on the schematic |
| Delay line: spans between changes of t9_div that do not hold exactly eight rises of t9, over every run of the bench | at most 0 | 0 |  | ss_low_rc temp=-40.0 | 0 | 0 | met on the schematic |
| Delay line: largest tap error after a step of one code either way from the calibrated code, over seven samples | at most 15 | 1.51 | ps | ss_low_rc temp=-40.0 | 1.51 | 1.51 | met on the schematic |
| Delay line: largest settled step of the eight-stage delay a code, codes near each sample's lock | at most 8 | 4.02 | ps | ss_low_rc temp=-40.0 | 4.02 | 4.02 | met on the schematic |
| Delay line: least settled step of the eight-stage delay a code, codes near each sample's lock (monotonic when not negative) | at least 0 | 2.62 | ps | ss_low_rc temp=-40.0 | 2.62 | 2.62 | met on the schematic |
