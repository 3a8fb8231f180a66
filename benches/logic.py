import os

import logic_sim
import measure

TYPICAL = "tests/cases/gamil_lo_typical.params"

# Code N runs free at 78 MHz + N x 4 MHz: the slowest code of the resolution limit, 198 MHz at code
# 30 for the locked and 1%-off cases, and 330 MHz at code 63. benches/logic_tb.sv relies on it.
FREQUENCIES = [78e6 + code * 4e6 for code in range(64)]


def main():
    try:
        with open(os.path.join(logic_sim.ROOT, TYPICAL)) as handle:
            typical = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the model parameters: {error}")
    with open(os.path.join(logic_sim.folder(), "gamil_lo.params"), "w") as handle:
        handle.write(logic_sim.model_parameters(typical, FREQUENCIES))

    binary = logic_sim.compile_bench("logic_tb", ["rtl/gamil_selftest.sv", "model/gamil_lo.sv",
                                                  "benches/logic_tb.sv"])
    output = logic_sim.simulate(binary, "logic")
    values = logic_sim.summary(output, ["checks", "failures"])
    if values["checks"] == 0:
        raise measure.MeasureError("the logic bench made no check")
    if logic_sim.listed_failures(output) != values["failures"]:
        raise measure.MeasureError(f"{logic_sim.listed_failures(output)} FAIL lines against "
                                   f"{values['failures']} failures in the summary")
    measure.emit("checks", values["checks"])
    measure.emit("failures", values["failures"])


if __name__ == "__main__":
    measure.run(main, "logic")
