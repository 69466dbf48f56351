"""Ideal parameters.txt for the real-number model, from the design's nominal values.

These are ideal values, not measured ones: binary steps, no noise, droop or
kick, constant currents and times, no release charge, and a comparator offset
of a quarter trim step. The
block runs at a corner write measured files of the same form.

    python3 model/ideal.py build/model/parameters.txt
"""

import pathlib
import sys

LSB_V = 1.0 / 1024


def ideal_parameters(vdd=1.2, vref=0.4, temp_c=27.0, span=1.0):
    """Name and values of each parameter of an ideal converter at one supply.

    span is the DAC's range over the sampled full scale. At 1 the raw code
    just covers the full scale, and a span above 1 leaves room beyond it.
    """
    bus_cap = 1.58e-12
    ichs = 330e-9
    td = 20e-9
    trim_step = 0.19e-3
    # the steps are binary with the bits held where the pre-charge leaves the bus
    held = vref + ichs * td / bus_cap
    supply = [vdd + 0.025 * (k - 4) for k in range(9)]
    return {
        "vdd": [vdd],
        "vref": [vref],
        "temp_c": [temp_c],
        "vdd_table": supply,
        "ichl_table": [1.0e-6] * 9,
        "ichs_table": [ichs] * 9,
        "tc_table": [550e-9] * 9,
        "td_table": [td] * 9,
        "trip_table": [0.0] * 9,
        "release_table": [0.0] * 9,
        "bus_cap": [bus_cap],
        "dac_bus_v": [held],
        "step_table": [LSB_V * 2 ** k for k in range(9)] + [LSB_V / 2],
        "step_supply_table": [0.0] * 10,
        "input_gain": [1.0 / span],
        "sampled_droop_rate": [0.0],
        "held_droop_rate": [0.0],
        # A quarter trim step rather than none. With no offset the calibration level
        # of 480 LSB lies exactly on the edge of a raw code, where a rounding error
        # of the arithmetic picks the code and can move the gain word by one part
        # in 2000.
        "offset": [trim_step / 4],
        "trim_step": [trim_step],
        "noise": [0.0],
        "kick_gain": [0.0],
        "decision_time": [11e-9],
        "cycle_long": [107e-9],
        "cycle_short": [81e-9],
        "ron_input_table": [-0.5 + 0.125 * k for k in range(9)],
        "ron_table": [200.0] * 9,
        "sample_cap": [2.0e-12],
        # the comparator sees the held input unattenuated
        "attenuation_table": [1.0] * 10,
    }


def write_parameters(path, parameters):
    lines = [name + " " + " ".join(f"{value:.9g}" for value in values) for name, values in parameters.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def write_ideal(path, **settings):
    write_parameters(path, ideal_parameters(**settings))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ideal.py PARAMETERS_FILE")
    write_ideal(sys.argv[1])
