# Delay line: two rows missed on the logic's codes

Run: `signoff sim signoff/lane.toml delayline --corner tt,ss,ff --at temp=-40,125 --out build/signoff/v-dl`
(schematic), the bench that holds the codes the logic finds on each sample's model.

## The logic's code two codes from the detectors' flip at ss 125 °C

Seeds 101 and 105 calibrated on their models to codes 236 and 235, while their transistor detectors
flip at 234 and 233 in the hold run (`dl_code_gap` 2 against 1). At ss 125 °C the line moves only
1.5 ps a code, so two codes are 3 ps of eight-stage delay. The curves' fine holds read pd_fine's offset
as 3.5 and 2.4 ps, while in the hold run the same detectors flip about 1.5 ps under one period. Near a
tie the detector keeps the side that it read before (`doc/notes/delayline-short-holds.md`), and the
fine holds and the hold run reach each code from different histories: the fine holds step up one code
at a time over the crossing, the hold run starts one code below the logic's code. The model takes one
offset a sample and no history, so its crossing lies where the fine holds put it.

Fix: not yet. The model's detector could take the offset measured in the order of the logic's bracket
check, or the hold run could reach each code as the logic's search does; which history the circuit
sees in the lane is the logic's, so the figure must follow the logic's order, not the bench's.

## The settled step a code at ff −40 °C

At ff −40 °C the logic's codes lie at 15 to 25, where the eight-stage delay falls fastest with code,
and the largest settled step over the seven samples' ±1 holds is 9.23 ps against 8 ps. The
curves' own fine holds give 8.2 to 8.7 ps a code for seeds 101, 103 and 105 near their lock, at carries
of the DAC's binary weights (for example 7 to 8). The walk that the bench made before held other codes
near each sample's lock and the nearest carry of the upper bits, and read 7.88 ps in the clean-clone CI
run of 9c97a50.

Fix: not yet. The levers are the DAC's, a smaller unit or more base units at the fast end, and the
binary weights' matching.
