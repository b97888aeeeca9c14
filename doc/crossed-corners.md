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
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 17.692 | ps | ss_cold temp=-40.0 | 17.692 | 17.692 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 21.507 | ps | ss_cold temp=-40.0 | 21.507 | 21.507 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 0.533 | deg | ss_cold temp=-40.0 | 0.533 | 0.533 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 | 12.99 | ps | ss_cold temp=-40.0 | 12.99 | 12.99 | met on the schematic |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | ss_cold temp=-40.0 | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | ss_cold temp=-40.0 | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | ss_cold temp=-40.0 | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.843 | ns | ss_cold temp=-40.0 | 1.843 | 1.843 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.6765 | ns | ss_cold temp=-40.0 | 0.6765 | 0.6765 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0.0001 | % | ss_cold temp=-40.0 | 0.0001 | 0.0001 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0002 | % | ss_cold temp=-40.0 | 0.0002 | 0.0002 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 738.73 | ns | ss_cold temp=-40.0 | 738.73 | 738.73 | met on the schematic |

### ff_hot_low

`signoff sim signoff/crossed/lane.toml ctle sampler demux rotator delayline startup --corner ff_hot_low --at temp=125`

Benches in this run: ctle, delayline, demux, rotator, sampler, startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 1 GHz over DC, long mode, pad included | at least 12 | 13.06 | dB | ff_hot_low temp=125.0 | 13.06 | 13.06 | met on the schematic |
| CTLE boost at 1 GHz over DC, short mode, pad included | at most 4 | -0.18373 | dB | ff_hot_low temp=125.0 | -0.18373 | -0.18373 | met on the schematic |
| Sampler decision time for 10 mV differential | at most 1 | 0.26134 | ns | ff_hot_low temp=125.0 | 0.26134 | 0.26134 | met on the schematic |
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 17.833 | ps | ff_hot_low temp=125.0 | 17.833 | 17.833 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 21.299 | ps | ff_hot_low temp=125.0 | 21.299 | 21.299 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 0.595 | deg | ff_hot_low temp=125.0 | 0.595 | 0.595 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 | 12.25 | ps | ff_hot_low temp=125.0 | 12.25 | 12.25 | met on the schematic |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | ff_hot_low temp=125.0 | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | ff_hot_low temp=125.0 | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | ff_hot_low temp=125.0 | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.9069 | ns | ff_hot_low temp=125.0 | 1.9069 | 1.9069 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.7404 | ns | ff_hot_low temp=125.0 | 0.7404 | 0.7404 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0 | % | ff_hot_low temp=125.0 | 0 | 0 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0002 | % | ff_hot_low temp=125.0 | 0.0002 | 0.0002 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 627.49 | ns | ff_hot_low temp=125.0 | 627.49 | 627.49 | met on the schematic |

### ss_low_rc

`signoff sim signoff/crossed/lane.toml ctle sampler demux rotator delayline startup --corner ss_low_rc`

Benches in this run: ctle, delayline, demux, rotator, sampler, startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 1 GHz over DC, long mode, pad included | at least 12 | 13.173 | dB | ss_low_rc temp=125 | 13.173 | 14.113 | met on the schematic |
| CTLE boost at 1 GHz over DC, short mode, pad included | at most 4 | 0.05101 | dB | ss_low_rc temp=125 | 0.048325 | 0.05101 | met on the schematic |
| Sampler decision time for 10 mV differential | at most 1 | 0.37274 | ns | ss_low_rc temp=-40 | 0.36752 | 0.37274 | met on the schematic |
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 15.916 | ps | ss_low_rc temp=-40 | 15.916 | 18.296 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 24.017 | ps | ss_low_rc temp=-40 | 21.397 | 24.017 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 1.416 | deg | ss_low_rc temp=-40 | 0.469 | 1.416 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 | 16.92 | ps | ss_low_rc temp=-40 | 16.28 | 16.92 | met on the schematic |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | ss_low_rc | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | ss_low_rc | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | ss_low_rc | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.843 | ns | ss_low_rc | 1.843 | 1.843 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.6765 | ns | ss_low_rc | 0.6765 | 0.6765 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0.0001 | % | ss_low_rc temp=-40 | 0 | 0.0001 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0003 | % | ss_low_rc temp=125 | 0.0002 | 0.0003 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 854.86 | ns | ss_low_rc temp=125 | 785.25 | 854.86 | met on the schematic |

### ff_high_rc

`signoff sim signoff/crossed/lane.toml ctle sampler demux rotator delayline startup --corner ff_high_rc`

Benches in this run: ctle, delayline, demux, rotator, sampler, startup.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 1 GHz over DC, long mode, pad included | at least 12 | 15.459 | dB | ff_high_rc temp=125 | 15.459 | 16.614 | met on the schematic |
| CTLE boost at 1 GHz over DC, short mode, pad included | at most 4 | -0.2466 | dB | ff_high_rc temp=-40 | -0.32099 | -0.2466 | met on the schematic |
| Sampler decision time for 10 mV differential | at most 1 | 0.23374 | ns | ff_high_rc temp=125 | 0.21539 | 0.23374 | met on the schematic |
| Smallest rotator step over 104 codes (monotonic when not negative) | at least 0 | 18.229 | ps | ff_high_rc temp=-40 | 18.229 | 18.311 | met on the schematic |
| Largest rotator step over 104 codes | at most 38 | 21.382 | ps | ff_high_rc temp=125 | 20.86 | 21.382 | met on the schematic |
| Rotator integral nonlinearity over 104 codes | at most 16 | 0.383 | deg | ff_high_rc temp=-40 | 0.317 | 0.383 | met on the schematic |
| Sampler clock spacing error from 250 ps after calibration | at most 30 |  | ps |  |  |  | not measured |
| Demux: wrong bits against the sampler pattern | at most 0 | 0 |  | ff_high_rc | 0 | 0 | met on the schematic |
| Demux: wrong bits with each sample held only 0.2 ns either side of its capture edge | at most 0 | 0 |  | ff_high_rc | 0 | 0 | met on the schematic |
| Demux: bits compared | at least 256 | 272 |  | ff_high_rc | 272 | 272 | met on the schematic |
| Demux: half-period margin at the rising clk250 edge, data launched on the falling edge | at least 0.2 | 1.9181 | ns | ff_high_rc | 1.9181 | 1.9181 | met on the schematic |
| Demux: least setup or hold gap of the rank 2, hold and launch captures | at least 0.2 | 0.7661 | ns | ff_high_rc | 0.7661 | 0.7661 | met on the schematic |
| Start-up: CTLE and rotator bias currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 2 | 0.0004 | % | ff_high_rc temp=-40 | 0.0001 | 0.0004 | met on the schematic |
| Start-up: delay-line reference and mid-code starve currents 2 us after 10 ns and 1 us supply ramps from 0 V, off their operating point, worst of both | at most 0.5 | 0.0069 | % | ff_high_rc temp=-40 | 0.0001 | 0.0069 | met on the schematic |
| Start-up: supply at 95 % until every bias current stays within 2 % and every reference current within 0.5 % of its operating point, worst of both ramps | at most 1000 | 464.7 | ns | ff_high_rc temp=125 | 417 | 464.7 | met on the schematic |

### lane_ss_cold

`signoff sim signoff/crossed/lane.toml lane --corner ss_cold`

Benches in this run: lane.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistor lane: PRBS7 bit errors, both channels in their modes, typical corner | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Transistor lane: PRBS7 bit errors, both channels in their modes | at most 0 | 0 |  | ss_cold | 0 | 0 | met on the schematic |
| Transistor lane: bits compared, both channels together | at least 500 | 560 |  | ss_cold | 560 | 560 | met on the schematic |
| Eye height, model against transistors, worst channel | at most 20 |  | % |  |  |  | not measured |
| Eye width, model against transistors, worst channel | at most 20 |  | % |  |  |  | not measured |
| Energy per bit of the whole transistor lane | at most 15 | 4.361 | pJ/bit | ss_cold | 4.361 | 4.361 | met on the schematic |
| Energy per bit, stretch | at most 10 | 4.361 | pJ/bit | ss_cold | 4.361 | 4.361 | met on the schematic (stretch) |

### lane_ff_hot_low

`signoff sim signoff/crossed/lane.toml lane --corner ff_hot_low`

Benches in this run: lane.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistor lane: PRBS7 bit errors, both channels in their modes, typical corner | at most 0 | 0 |  | ff_hot_low | 0 | 0 | met on the schematic |
| Transistor lane: PRBS7 bit errors, both channels in their modes | at most 0 | 0 |  | ff_hot_low | 0 | 0 | met on the schematic |
| Transistor lane: bits compared, both channels together | at least 500 | 568 |  | ff_hot_low | 568 | 568 | met on the schematic |
| Eye height, model against transistors, worst channel | at most 20 |  | % |  |  |  | not measured |
| Eye width, model against transistors, worst channel | at most 20 |  | % |  |  |  | not measured |
| Energy per bit of the whole transistor lane | at most 15 | 7.398 | pJ/bit | ff_hot_low | 7.398 | 7.398 | met on the schematic |
| Energy per bit, stretch | at most 10 | 7.398 | pJ/bit | ff_hot_low | 7.398 | 7.398 | met on the schematic (stretch) |
