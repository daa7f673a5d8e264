# Transistor sine record

The record is the whole modulator as the sign-off configuration builds it (ota1 from its folded extraction, the other cells from their schematics with wire loads) at tt, converting a -6 dBFS sine at 6.25 kHz. It runs 64 clocks of warm-up and records 4096 clocks, and the SNDR is taken in 20 kHz with a Hann window. Devices are noiseless in transient, so the figure holds quantization and distortion alone. `make sine` runs it (reuna/sine.py under signoff/long/sine.toml) and scripts/sine_record.py appends a row below and draws doc/sine_spectrum.png.

## Checkpoints

The record takes 3.5 to 9 hours of CPU, depending on the machine, so it runs as 16 segments of 256 clocks, each a separate ngspice run in its own folder under build/sine_state.

- A segment ends 2 ns before a rising edge of CLK. At that instant phase 2 has been settling for 95 ns and no switch is moving.
- At its end each segment writes every node voltage with `wrnodev`. The next segment loads them as `.ic` lines, leaving out the nodes that sources drive, and solves its operating point with them held before its transient starts.
- The next segment starts with the supplies and references at their final values, the first clock edge 2 ns in and the input sine's phase carried on.
- A segment counts as done only if its folder holds its traces, its node voltages and a key. The key is a hash of the segment's deck and of every file the deck reads. `make sine` after a stop therefore runs only the segments that are missing or whose inputs changed.

We showed once that a restart keeps the bits (`make sine-split`, 2026-12-22, tt, extracted ota1). 8 clocks of warm-up and 64 clocks were run as one segment and again as two segments of 32.

| figure | value |
|---|---|
| bits that differ between the two runs | 0 of 64 |
| y1 at the seam, the unbroken run | 175.9462 mV |
| y1 at the seam, saved by the first segment | 175.9462 mV |
| y1 at the seam, restored by the second segment's operating point | 175.9470 mV |
| largest difference in y1 at the 32 clock edges after the seam | 1.37 uV |
| accepted time points, unbroken and split | 41748 and 41735 |
| Newton iterations, unbroken and split | 173525 and 173466 |

`wrnodev` writes six significant digits, which leaves y1 within about 1 uV at the seam. That is three orders below the trim step. The restart costs no extra time points.

## Records

A first run at commit 485b1d4 on 2026-12-21 was one ngspice run without restarts. It passed 1024 of the 4096 recorded clocks after about 2.4 hours of CPU and was cut off when the working session ended, so it left no row.

Each row is one finished record. CPU is ngspice's transient time summed over the 16 segments, and the points and Newton iterations are for each of the 4160 clocks.

| date | commit | SNDR | CPU | CPU a clock | points a clock | iterations a clock | machine |
|---|---|---|---|---|---|---|---|
| 2026-12-22 | 993efb4 | 82.99 dB | 4.24 h | 3.67 s | 560 | 2360 | AMD EPYC, 8 cores |

The record of 2026-12-22 ran from 02:28 to 06:44 on this machine, one segment after another, about 15 minutes each, with the CI run of commit 6aff6c6 beside it for its first 60 minutes. Its decks were written by the tree of commit 56105be. `make sine` at commit 993efb4 found every segment's key unchanged and kept all 16, so the row names that commit. The model gives 80.57 to 82.59 dB at -6 dBFS over its three tones at tt. The transistor record holds no device noise, while the model's figure carries the estimated kT/C and OTA noise, and its 4096 clocks give only 16 bins in the band.

## Through the decimation filter

The record's bits were not kept after its run, because build/ is not in git. A second `make sine` of the same decks (commit b97cd13, ota1 extracted and the other cells from their schematics) was started on 2026-12-22 at 14:59 to get them back. It passed 8 of its 16 segments by 18:00 and was then stopped, because the CI runs of that evening needed its core and it could not have finished within the working session. So the transistor record has not been run through the decimation filter. `python3 -m reuna.decim words BITS --tone 6250 --periodic` does it once the bits exist: the 4096 bits give only 32 words, all within the filter's fill of about 30600 bits, so the record is looped (it holds five whole periods) and the figure is that of the looped record, beside the bits' own SNDR over the same loop without a window.

The filter's figure on the model is in the datasheet (decim_sndr: 83.35 dB for the bits and 83.05 dB for the 16-bit words at -6 dBFS and 6.0 kHz, ideal parameters).
