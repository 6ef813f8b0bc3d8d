#!/usr/bin/env python3
"""Model parameters bench: the block runs that set the model's parameters, and the model's own slopes and tap."""
import sys

import model_bench
import model_measure
import slopes
import waves

UNIFORM_SETS = [(pin,) * 4 for pin in range(model_measure.PIN_CODES)]


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.parse_args(argv)
    folder, header, netlist, vcc = model_bench.bench_environment()
    parameters, parameter_file = model_bench.block_parameters(folder, header, netlist, vcc)
    model = model_bench.model_sets(folder, parameter_file, UNIFORM_SETS)

    # the slopes bench's figure, from the model at every pin code in every column
    uniform = [(pins[0], code, level) for pins in UNIFORM_SETS for code, level in enumerate(model[pins])]
    pin_codes, codes, levels = zip(*uniform)
    figures = slopes.measure(list(pin_codes), list(codes), list(levels))
    figures["tap_error_pct"] = model_measure.tap_weight_error(parameters)
    return figures


if __name__ == "__main__":
    sys.exit(waves.run(main))
