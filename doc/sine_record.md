# Transistor sine record

Rows are appended by scripts/sine_record.py (`make sine`): the modulator as the sign-off configuration builds it (ota1 from its folded extraction, the other cells from their schematics with wire loads) at tt, with -6 dBFS at 6.25 kHz, 64 clocks of warm-up and 4096 recorded, SNDR in 20 kHz with a Hann window. Devices are noiseless in transient, so the figure holds quantization and distortion alone.

No record has finished yet. `make speed` on 2026-12-21 measured 7.2 to 8.4 s of CPU a clock on the shared machine, so the 4160 clocks need 8 to 10 hours on one core, longer than a working session. The deck therefore writes its bits and prints a checkpoint every 256 recorded clocks.

A run of `make sine` was started on 2026-12-21 at 13:26 at commit 485b1d4, and ran at the lowest priority beside the CI run of the same commit. It passed the checkpoint of 1024 of the 4096 recorded clocks at 16:45 without a stop, after about 2.4 hours of CPU (7.9 s a clock over the 1088 clocks, partly on a loaded machine), and was cut off when the working session ended, so it gave no SNDR and wrote no row below. At that rate the whole record needs about 9 hours of CPU.

| date | commit | SNDR | CPU | CPU a clock | wall |
|---|---|---|---|---|---|
