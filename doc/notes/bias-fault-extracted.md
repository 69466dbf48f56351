# Start-up fault not caught on the extracted bias

The planted start-up fault patches circuits/bias.sp. Once signoff/slosar.toml simulated the drawn bias, the patched schematic was no longer simulated and the copy's layout was the unpatched one, so every corner of the startup row still passed and the faults check failed (clean-clone CI run on commit 5bdb42f).

layout/core.py draws each device's connections from the schematic, so the fault's entry now rebuilds the layout in the copy. In a copy with the patch applied and the layout drawn again, startup missed at typ and slow_cold (40 us, IchS never started) and passed at fast_hot, where the bias starts from leakage (signoff sim at each corner).
