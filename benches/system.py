import argparse
import os

import measure
import session

REFERENCE = 400e6
STOP = 5.9e-6
WINDOW = 1e-6
QUIET_FROM = 200e-9


def logic_lines():
    vvp = os.path.join(session.ROOT, "build", "rtl", "gamil_selftest")
    if not os.path.exists(vvp):
        raise measure.MeasureError(f"{vvp} is missing; run make build")
    return [
        "* SELF-TEST LOGIC",
        "* Icarus runs the RTL behind bridges. Both bridge thresholds sit at mid-supply, because a gap",
        "* between them passes unknown states that the co-simulation counts as extra clock edges.",
        f'.model selftest d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)",
        "vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})",
        "rrst rst_src rst_n 100",
        "ainputs [rst_n en bgood test osc_clk ref_clk] [d_rst_n d_en d_bgood d_test d_osc d_ref] to_logic",
        "alogic [d_rst_n d_en d_bgood d_test d_osc d_ref] [d_lock d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9]"
        " selftest",
        "aoutputs [d_lock d_done] [lock done] from_logic",
        "cpin_bgood bgood 0 2f",
        "clock lock 0 10f",
        "cdone done 0 10f",
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-reference", action="store_true",
                        help="REF left undriven with TEST low: the LO runs free and LOCK must stay low")
    arguments = parser.parse_args()

    code, free = session.nearest_code()
    print(f"code {code}: {free / 1e6:.3f} MHz free running")

    # The deck's own lines go ahead of the trim sources, which take the code chosen above.
    amplitude = 0 if arguments.no_reference else 20
    control = ["save ip lock ref_clk", f"tran 10p {STOP:g} 0 50p", "wrdata system.txt v(ip) v(lock) v(ref_clk)"]
    text = session.deck("Gamil whole macro with the self-test logic, REF at 400 MHz",
                        {"code": code, "fref": f"{REFERENCE:g}", "ref_mv": amplitude}, control)
    text = text.replace(".control", "\n".join(logic_lines()) + "\n.control", 1)
    session.run("system", text)

    table = session.waveform("system.txt", ["ip", "lock", "ref_clk"])
    vdd = session.vdd()
    measure.emit("code", code)
    measure.emit("free_mhz", free / 1e6)
    measure.emit("locked", 1 if table["v(lock)"][-1] > vdd / 2.0 else 0)
    measure.emit("lock_high_ns", sum(later - earlier for earlier, later, level
                                     in zip(table["time"], table["time"][1:], table["v(lock)"])
                                     if level > vdd / 2.0) * 1e9)
    ref_edges = measure.crossings(table["time"], table["v(ref_clk)"], vdd / 2.0, "rise", QUIET_FROM)
    measure.emit("ref_clk_edges", len(ref_edges))

    edges = measure.crossings(table["time"], table["v(ip)"], vdd / 2.0, "rise", table["time"][-1] - WINDOW)
    if len(edges) < 2:
        raise measure.MeasureError(f"IP shows {len(edges)} rising edges in the last {WINDOW * 1e9:.0f} ns")
    frequency = measure.frequency(edges)
    measure.emit("freq_mhz", frequency / 1e6)
    if not arguments.no_reference:
        measure.emit("freq_error_ppm", abs(measure.ppm_error(frequency, REFERENCE / 2.0)))


if __name__ == "__main__":
    measure.run(main, "system")
