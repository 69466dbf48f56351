# Detector configuration timed out beside the converter's

CI on commit 5cc63ae failed in signoff/detector.toml. Its precharge_step run at typ had not finished after the default 30 minutes, so the row's schematic item gave no value and the verdict was SIGNOFF FAIL. The same run at typ in signoff/slosar.toml took four minutes.

The Makefile runs the drawn blocks' configurations at nice 10 beside the converter's, whose whole-converter runs keep all eight cores busy for their first twenty minutes. A run at nice 10 then gets about a tenth of a core. In the clean-clone CI run on d1364fe the detector's spec group took 1790 s, so it had passed by ten seconds.

The detector's precharge_step now has 90 minutes. The priority stays, because these runs would otherwise slow adc_sine, which sets the length of CI.

In the clean-clone CI run on cc93862 the detector's spec group took 2179 s, past the old 30 minutes, and its verdict was SIGNOFF OPEN as expected.
