# Delay line: the detectors captured before their arbiters settled

## What failed

At 125 °C the calibrated line ended short of one period: the wrap spacing (t8 to the next t1) read
261.5 ps at tt and 266.0 ps at ss in the clean-clone CI run of f9ca2b2, and the clock-spacing figure at
ss 125 °C was 29.71 ps against its 30 ps limit. Outside CI, at ss with low resistors and capacitors and
125 °C, the fine detector read long ten codes past the delay at which the line crosses 2 ns, and the
nominal's wrap read 266.9 ps (crossed corners, delayline).

## Cause

The detectors' capture clock came from t1 through two small inverters and two drivers, about 200 ps
at ss 125 °C. A deck with the detector, t1 and t9 driven through copies of the tap buffer from 200 Ω
sources, the line's tap loads, and the skew of t9 ahead of t1 swept in 4 ps steps showed pd_fine
reading long until t9 led t1 by the amounts below. A review deck with both detectors on the capture
clock found that the arbiter had decided in time (its late grant crossed half supply 39 to 68 ps after
t1 at ss 125 °C, against a capture at 198 ps) and that the capture flop failed: as the clock rose, its
master hold gate put the keeper node, driven by the long-gate keeper inverter, back onto the master
node before the keeper had followed it, and the flop kept the old, long value. The flop's setup time
near a tie was about 100 ps at ss 125 °C. pd_fine read long until t9 led t1 by:

| Condition | Two small inverters | Four small inverters |
|---|---|---|
| tt, -40 °C | 8 to 12 ps | 0 to 4 ps |
| tt, 125 °C | 16 to 20 ps | 0 to 4 ps |
| ss, -40 °C | 12 to 16 ps | 0 to 4 ps |
| ss, 125 °C | 24 to 28 ps | 0 to 4 ps |
| ff, -40 °C | 4 to 8 ps | 0 to 4 ps |
| ff, 125 °C | 8 to 12 ps | 0 to 4 ps |

## Fix

Two more small inverters in the capture chain, ahead of the drivers: the capture now comes about 270 ps
after t1 at ss 125 °C and 166 ps at ff -40 °C, and the first input to fall, t9, falls about 690 ps
later. The first inverter, the only load on t1, is unchanged, and the count must stay even, or the
flops would capture on t1's falling edge. The detectors now decide within 4 ps of the crossing at all
six conditions. In the delayline bench at ss 125 °C the nominal calibrates to code 228 in place of 238
and its wrap spacing reads 254.5 ps in place of 266.0 ps; at tt -40 °C, code 94 and 252.0 ps in place
of 95 and 254.8 ps (`signoff sim signoff/lane.toml delayline --corner C --at temp=T -j 1`).

The review of this change proposed a keeper of normal speed in the capture flop (its hold gates are
off while the master is open, so the keeper need not be weak), which would remove most of the setup
time; not done yet. The later capture also moves pd_coarse: it reads long only when the eight-stage
delay exceeds T by about twice the capture delay, and pd_fine is right only for delays above about
1.2 ns. The bench's search reads pd_fine alone; the logic's calibration must take both limits.
