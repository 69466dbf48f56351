# SNDR drop under 200 mVpp ripple

The stretch row sndr_ripple_drop asks the model's SNDR to fall by at most 3 dB when the 13.56 MHz ripple grows from none to 200 mVpp. The model gave 7.99, 2.23 and 10.29 dB at typ, slow_cold and fast_hot in the clean-clone CI run on commit d1364fe.

Each supply-dependent table of the model was held flat in turn at the middle supply point, on the parameters of that CI run at typ and fast_hot with the dac deck's attenuation added (model/run.py, seed 1, one run a variant).

| variant | drop at typ | drop at fast_hot |
|---|---|---|
| as measured | 7.98 dB | 10.07 dB |
| step_supply_table zero | 0.10 dB | 0.09 dB |
| IchL and IchS flat | 7.96 dB | 10.07 dB |
| Tc and detector delay flat | 7.97 dB | 10.08 dB |
| trip and release charge flat | 8.17 dB | 9.52 dB |

The whole drop comes from step_supply_table, the change of each bit's step with the supply between the detector's trip and the bit's connection. The pre-charge's own supply dependence costs nothing. At typ bits 8 and 7 move by 2.3% of their step per volt, bit 6 by 1.8%, bit 5 by 1.5% and bit 4 by 1.1%, which is what about 1% of the held capacitance coupled to vdd gives on a bus held at 0.4 V. With the supply up to 100 mV away from its value at the trip, bit 8 is off by up to 0.64 LSB and bit 7 by up to 0.31 LSB, and the connections fall at different phases of the ripple, so the errors add like noise.

The converter meets the row only if that coupling falls about threefold. The row stays a printed stretch figure until the held nodes' coupling to vdd is taken down.
