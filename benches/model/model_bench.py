"""tulvga model bench: block decks at one corner, the model's parameters, the model against the chain"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, columns, comparator_figures, corner_frequency,  # noqa: E402
                     kick_figures, printed, response, settling_time_constant, value_at)

TONE_HZ = 1e6
ROOT = os.getcwd()
HERE = os.path.join(ROOT, "benches", "model")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def spice(deck, work, fields):
    """Fill a deck's @NAME@ fields, run it in work and return its output."""
    with open(os.path.join(HERE, deck)) as handle:
        text = handle.read()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise MeasureError(f"{deck}: unfilled {left}")
    path = os.path.join(work, deck)
    with open(path, "w") as handle:
        handle.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True,
                         timeout=1200)
    output = run.stdout + run.stderr
    with open(path + ".log", "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        raise MeasureError(f"{deck} failed: {errors[:3] or run.returncode}")
    return output


def spiceinit(work):
    osdi = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for name in OSDI:
            handle.write(f"osdi {os.path.join(osdi, name)}\n")


def main():
    work = environment("SIGNOFF_DIR")
    supply = float(environment("SIGNOFF_VDD"))
    spiceinit(work)
    fields = {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"),
              "ROOT": ROOT, "VDD": supply}

    # stage 1 into the VGA
    output = spice("stage1.spice", work, fields)
    fields["MID_CM"] = printed(output, "mid_cm_v")
    stage1 = response(os.path.join(work, "stage1_ac.txt"))

    # VGA per code, its load and output common mode
    output = spice("vga.spice", work, fields)
    fields["OUT_CM"] = printed(output, "out_cm_v")
    fields["LOAD_OHM"] = printed(output, "load_ohm")
    parameters = {"out_cm_drop_v": supply - fields["OUT_CM"], "load_ohm": fields["LOAD_OHM"]}
    for code in range(16):
        frequencies, vga = response(os.path.join(work, f"vga_ac_{code}.txt"))
        if frequencies != stage1[0]:
            raise MeasureError("stage-1 and VGA sweeps differ")
        chain = [first * second for first, second in zip(stage1[1], vga)]
        parameters[f"gain_db_{code}"] = 20.0 * math.log10(abs(value_at(frequencies, chain, TONE_HZ)))
        parameters[f"pole_mhz_{code}"] = corner_frequency(frequencies, chain, TONE_HZ) / 1e6

    # VGA settling after a gain step, the slower of the two directions
    spice("vga_step.spice", work, fields)
    rows = columns(os.path.join(work, "vga_step.txt"), 2)
    times = [row[0] * 1e9 for row in rows]
    values = [row[1] for row in rows]
    parameters["gain_settle_ns"] = max(settling_time_constant(times, values, 100.0, 300.0),
                                       settling_time_constant(times, values, 300.0, 500.0))

    # DAC alone
    output = spice("dac.spice", work, fields)
    zero = printed(output, "zero_ua")
    parameters["dac_zero_ua"] = zero
    for bit in range(6):
        parameters[f"dac_bit_ua_{bit}"] = printed(output, f"d{bit}") - zero
    parameters["dac_half_ua"] = printed(output, "half") - zero
    spans = [printed(output, f"high{code}") - printed(output, f"low{code}") for code in range(16)]
    for code in range(16):
        parameters[f"dac_scale_{code}"] = spans[code] / spans[15]

    # comparator alone
    spice("comparator.spice", work, fields)
    rows = columns(os.path.join(work, "comparator.txt"), 10)
    times = [row[0] * 1e9 for row in rows]
    clock = [row[1] for row in rows]
    offset, delay = comparator_figures(times, clock, [row[3] for row in rows], [row[5] for row in rows],
                                       supply, 200.0)
    kick, residue = kick_figures(times, clock, [row[7] for row in rows], [row[9] for row in rows],
                                 supply)
    parameters["comparator_offset_v"] = offset
    parameters["comparator_delay_ns"] = delay

    path = os.path.join(work, "tulvga_params.txt")
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")

    # the model
    binary = os.path.join(work, "model_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(HERE, "model_tb.sv"),
                    os.path.join(ROOT, "model", "tulvga_model.sv")], check=True)
    run = subprocess.run(["vvp", "-n", binary, f"+tulvga_params={path}", f"+vdd={supply}",
                          f"+tone_hz={TONE_HZ}"], capture_output=True, text=True, timeout=600,
                         check=True)
    names = ["gain_code0_db", "gain_code7_db", "gain_code15_db", "bw_mhz", "dac_step_uv",
             "dac_mid_step_uv", "dac_dnl_lsb"]
    model = {name: printed(run.stdout, name) for name in names}

    # the transistor chain
    fields["TONE_HZ"] = TONE_HZ
    chain_db = printed(spice("chain.spice", work, fields), "chain_gain_db")

    for name in names:
        print(f"{name} = {model[name]:.6g}")
    print(f"chain_gain_db = {chain_db:.6g}")
    print(f"gain_error_db = {abs(model['gain_code15_db'] - chain_db):.6g}")
    print(f"comparator_offset_uv = {1e6 * offset:.6g}")
    print(f"comparator_delay_ns = {delay:.6g}")
    print(f"gain_settle_ns = {parameters['gain_settle_ns']:.6g}")

    # The kick is referred to the chain's input at code 15, as the offset is.
    gain = 10.0 ** (parameters["gain_db_15"] / 20.0)
    print(f"kick_mv = {1e3 * kick:.6g}")
    print(f"kick_residue_uv = {1e6 * residue / gain:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.SubprocessError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
