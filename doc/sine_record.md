# Transistor sine record

Rows are appended by scripts/sine_record.py (`make sine`): the modulator as the sign-off configuration builds it (ota1 from its folded extraction, the other cells from their schematics with wire loads) at tt, with -6 dBFS at 6.25 kHz, 64 clocks of lead-in and 4096 recorded, SNDR in 20 kHz with a Hann window. Devices are noiseless in transient, so the figure holds quantization and distortion alone.

No record has been run yet. `make speed` on 2026-12-21 measured 7.2 to 8.4 s of CPU a clock on the shared machine, so the 4160 clocks need 8 to 10 hours on one core. That is longer than the working session in which the target was written, and a run cut short writes no bits, so it was not started.

| date | commit | SNDR | CPU | CPU a clock | wall |
|---|---|---|---|---|---|
