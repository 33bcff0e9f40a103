#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sweep.py   typical-value exemption sweeps of the model benches
# ----------------------------------------------------------------------------
"""python3 scripts/model_sweep.py BENCH OUT RUNS [parameter ...]

RUNS holds the three runs of the model_parameters bench,
RUNS/CORNER/spec/model_parameters/CORNER/command.log, as made by

    signoff sim corners/model_function.toml model_parameters --corner CORNER --out RUNS/CORNER

The bench's figures are run on the typical parameters, then again with each
named parameter (by default every one that the bench keeps at typical) at
the smallest and the largest of its three corner values. Two runs that
differ only in their start give the figures' own scatter. Everything is
written to OUT/sweep.json and printed.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import characterise, model_function, model_inl, model_run, model_search  # noqa: E402
from benches import model as model_bench  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
QUANTIZER_RESOLUTION_MV = 0.05  # step of the quantizer offset deck's ramp
START_SEED = 20260102           # "second noise seed" of the scatter runs


def corner_values(runs, corner):
    log = Path(runs) / corner / "spec/model_parameters" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing")
    found = {name: values[-1] for name, values in characterise.figures(log.read_text()).items()}
    missing = set(model_run.model_parameters()) - set(found)
    if missing:
        raise SystemExit(f"{log} has no {', '.join(sorted(missing))}")
    return {name: found[name] for name in model_run.model_parameters()}


def figures_of(bench, model, **changes):
    if bench == "model":
        found = model_bench.figures(model, **changes)
        return {name: found[name] for name in ("qnoise_rz_nv", "qnoise_dac_nv", "sndr_db")}
    if bench == "model_inl":
        return {"inl_ppm": model_inl.figures(model, **changes)["inl_ppm"]}
    if bench == "model_function":
        return {"model_mv": model_function.reading(model, model_function.VIN_MV, **changes)}
    seed = changes.pop("seed", model_run.SEED)
    return {f"residual_mv_at_{offset:+d}": model_search.figures(model, offset, seed=seed, **changes)["residual_mv"]
            for offset in (-10, 0, 10)}


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__)
    bench, out, runs = sys.argv[1], Path(sys.argv[2]), sys.argv[3]
    modules = {"model": model_bench, "model_search": model_search, "model_inl": model_inl,
               "model_function": model_function}
    if bench not in modules:
        raise SystemExit(f"no bench {bench}; one of {', '.join(modules)}")
    names = sys.argv[4:] or modules[bench].TYPICAL
    corners = {corner: corner_values(runs, corner) for corner in CORNERS}
    model = model_run.Model(out, corners["typical"])

    # scatter between two starts
    start = {"model": dict(settle=2500), "model_inl": dict(settle=300), "model_function": dict(settle=300),
             "model_search": dict(seed=START_SEED)}[bench]
    results = {"base": figures_of(bench, model), "start": figures_of(bench, model, **start)}
    print("base", results["base"], flush=True)
    print("start", start, results["start"], flush=True)

    # each parameter at its corner extremes
    for name in names:
        values = [corners[corner][name] for corner in CORNERS]
        low, high = min(values), max(values)
        if name == "quantizer_offset_mv":
            low, high = min(low, -QUANTIZER_RESOLUTION_MV), max(high, QUANTIZER_RESOLUTION_MV)
        results[name] = {"range": [low, high]}
        if low != high:
            results[name].update(low=figures_of(bench, model, **{name: low}),
                                 high=figures_of(bench, model, **{name: high}))
        print(name, results[name], flush=True)

    (out / "sweep.json").write_text(json.dumps(results, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
