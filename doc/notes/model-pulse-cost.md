# Pulse responses in a third of the CPU

The model's pulse responses were first made from eight runs at tt (each channel in each CTLE mode, with
and without the bit, 24 zeros before the bit, 10 ps step), 632.7 s of CPU. The lane bench now measures
them at every corner, so we cut them to six shorter runs without moving the eyes that they give.

## What changed

- The bit is launched after 8 zeros, not 24. The run without the bit cancels the start-up drift as it
  cancels the kickback. Against a launch after 24 zeros at the same clock phase the pulse moved by
  0.8 mV rms. Near its peak it moved by up to 16 mV, because the samplers' kickback at a large input
  follows the data. That part is no error of the method, and the model leaves the kickback out anyway.
- The step is 20 ps, a divisor of the UI, so the model's tables keep whole points a UI. The pulse
  moved by 0.6 mV rms, and PRBS7 by superposition gave 652.4 against 656.5 mV and 0.826 against 0.828
  UI on the board trace in long mode.
- One run without the bit serves both channels in a CTLE mode. With all zeros the channel only sets
  the DC level, and the two channels' runs differed by at most 1.1 mV once each had its own level taken
  out, against 2.7 mV across modes. Each pulse keeps its own level from its own run before the bit.
- Each channel runs as long as its tail needs: 44 bits after the bit on the board trace, 30 on the
  package route. The bench fails when the mean of the last 2 ns is 1 mV or more.
- With the shorter lead the level before the bit has not quite settled (0.4 mV at tt, 1.8 mV at ss
  125 °C), so each pulse's level of all zeros is the one before its bit moved on by what the run
  without the bit still settles by its end.

## Result

At tt 27 C (schematic), the six runs took 183 s of CPU. Against the eight-run figures:

| Channel, mode | Height (mV) | Width (UI) | Centre (ps) |
|---|---|---|---|
| board trace, long | 651.9 against 657.1 | 0.826 against 0.826 | 1769.0 against 1768.0 |
| package route, long | 898.8 against 908.1 | 0.904 against 0.904 | 573.5 against 573.5 |
| package route, short | 579.8 against 578.4 | 0.920 against 0.922 | 618.5 against 617.0 |

The board trace in short mode gives a closed eye both ways.
