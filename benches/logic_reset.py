import logic_sim
import measure


def main():
    binary = logic_sim.compile_bench("logic_reset_tb", ["rtl/gamil_selftest.sv", "benches/logic_reset_tb.sv"])
    output = logic_sim.simulate(binary, "logic_reset")
    values = logic_sim.summary(output, ["cases", "checks", "unknowns"])
    if values["checks"] == 0:
        raise measure.MeasureError("no output was sampled after a reset")
    measure.emit("cases", values["cases"])
    measure.emit("checks", values["checks"])
    measure.emit("unknowns", values["unknowns"])


if __name__ == "__main__":
    measure.run(main, "logic_reset")
