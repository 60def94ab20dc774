#!/usr/bin/env python3
# Model against transistors

import json
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ModelError, blocks, filter as model_filter, ngspice  # noqa: E402

SOURCES = (Path("model") / "cccii.va", Path("model") / "cccii_q.va")
N_CODE = 15
Q_CODE = 2


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def compile_models(run_dir):
    """Compile each Verilog-A conveyor with OpenVAF and return the .osdi paths."""
    paths = []
    for source in SOURCES:
        target = run_dir / f"{source.stem}.osdi"
        target.unlink(missing_ok=True)
        print(f"model: openvaf {source}", flush=True)
        result = subprocess.run(["openvaf", str(source.resolve()), "-o", str(target)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not target.is_file():
            sys.stderr.write(result.stdout + result.stderr)
            fail(f"openvaf could not compile {source}")
        paths.append(target)
    return paths


def main():
    try:
        header, netlist, run_dir, corner = ngspice.signoff_paths()
    except ModelError as error:
        fail(str(error))
    print(f"model: corner {corner} in {run_dir}", flush=True)

    try:
        # measure the conveyors where they sit in the filter
        osdi = compile_models(run_dir)
        parameters = blocks.measure(run_dir, header, netlist)
        (run_dir / "parameters.json").write_text(json.dumps(
            [{"position": p, "n_code": n, "q_code": q, **values} for (p, n, q), values in parameters.items()],
            indent=1))

        # write the transistor top cell and its model twin
        block = model_filter.top_block()
        top = run_dir / "top.spice"
        top.write_text("\n".join(block) + "\n")
        twin = run_dir / "top_model.spice"
        twin.write_text(model_filter.model_top(block, model_filter.levels(parameters, N_CODE, Q_CODE)))

        # run both filters through the same fixture
        print(f"model: transistor filter at N = {N_CODE}, Q code {Q_CODE}", flush=True)
        deck = model_filter.ac_deck("filter_transistor", header, netlist, top, N_CODE, Q_CODE)
        f0, q, gain = model_filter.simulate(run_dir, "filter_transistor", deck)
        print(f"model: model filter at N = {N_CODE}, Q code {Q_CODE}", flush=True)
        deck = model_filter.ac_deck("filter_model", header, netlist, twin, N_CODE, Q_CODE,
                                    models=model_filter.model_cards(parameters, N_CODE, Q_CODE), osdi=osdi)
        model_f0, model_q, model_gain = model_filter.simulate(run_dir, "filter_model", deck)
    except ModelError as error:
        fail(str(error))

    # report the figures and the main parameters at the bench's codes
    x2 = parameters["x2", N_CODE, 2]
    xq = parameters["xq", N_CODE, Q_CODE]
    figures = [
        ("f0_khz", f0 / 1e3),
        ("model_f0_khz", model_f0 / 1e3),
        ("f0_error_pct", 100 * abs(model_f0 - f0) / f0),
        ("q", q),
        ("model_q", model_q),
        ("q_error_pct", 100 * abs(model_q - q) / q),
        ("gain", gain),
        ("model_gain", model_gain),
        ("rx_mohm", 1e-6 / x2["gx"]),
        ("rx_q_mohm", 1e-6 / xq["gx"]),
        ("alpha_inner", x2["alpha1"]),
        ("alpha_out", x2["alpha2"]),
        ("alpha_q", xq["alpha"]),
        ("rz_inner_mohm", 1e-6 / x2["gz1"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
