#!/usr/bin/env python3
"""Q, f0 and supply current of the quality deck over fixed mismatch seeds, with sizing variants.

The deck and its cells are copies of one mismatch sample of `signoff sim ... quality --samples N
--schematic`, so the kit calls and the flattened cells are exactly those of the sign-off run.
A variant (bench/cases/mismatch/*.toml) edits the copies, never cells/.
"""

import argparse
import concurrent.futures
import fnmatch
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leef.measure import QUALITY_BAND, FitError, fit_band, pulse_response  # noqa: E402
from leef.wrdata import DataError, read_wrdata  # noqa: E402

NOMINAL_SECTIONS = {
    "mos_tt_mismatch": "mos_tt",
    "res_typ_mismatch": "res_typ",
    "cap_typ_mismatch": "cap_typ",
    "hbt_typ_mismatch": "hbt_typ",
}
# the quality bench's own limit in signoff/leef.toml
TIME_LIMIT_S = 600


# netlist edits

def split_instance(line):
    tokens = line.split()
    nodes = [token for token in tokens[1:] if "=" not in token]
    params = [token for token in tokens[1:] if "=" in token]
    return tokens[0], nodes, params


def join_instance(name, nodes, params):
    return " ".join([name] + nodes + params)


def mos_junctions(params):
    # Drain and source areas follow the width as in cells/: 0.34 um diffusion
    values = dict(param.split("=", 1) for param in params)
    width = parse_si(values["w"])
    area = f"{width * 0.34e-6 * 1e12:.4g}p"
    perimeter = f"{2 * (width + 0.34e-6) * 1e6:.4g}u"
    values.update({"as": area, "ad": area, "ps": perimeter, "pd": perimeter})
    return [f"{key}={value}" for key, value in values.items()]


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_si(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    return float(match.group(1)) * SI.get(match.group(2).lower(), 1.0)


def matches(name, patterns):
    return any(fnmatch.fnmatch(name, pattern) for pattern in patterns)


def listed(rule, key, default=("*",)):
    value = rule.get(key, default)
    return [value] if isinstance(value, str) else list(value)


def apply_rule(cell, line, rule):
    """One instance line through one rule; returns the replacement lines."""
    if not matches(cell, listed(rule, "cell")) or matches(cell, listed(rule, "exclude_cell", [])):
        return [line]
    name, nodes, params = split_instance(line)
    if not matches(name, listed(rule, "instances")) or matches(name, listed(rule, "exclude", [])):
        return [line]
    if not matches(nodes[-1], listed(rule, "model")):
        return [line]
    values = dict(param.split("=", 1) for param in params)
    if any(values.get(key) != str(value) for key, value in rule.get("where", {}).items()):
        return [line]

    changes = {key: str(value) for key, value in rule.get("set", {}).items()}
    if changes:
        values = dict(param.split("=", 1) for param in params)
        values.update(changes)
        params = [f"{key}={value}" for key, value in values.items()]
        if "w" in changes and nodes[-1].startswith("sg13_"):
            params = mos_junctions(params)
    if "model" in rule.get("retarget", {}):
        nodes = nodes[:-1] + [rule["retarget"]["model"]]

    copies = int(rule.get("copies", 1))
    if copies == 1:
        return [join_instance(name, nodes, params)]
    return [join_instance(f"{name}_{index}", nodes, params) for index in range(copies)]


def edit_netlist(text, variant):
    """Apply the clones and rules of a variant to one netlist file."""
    lines = [line for line in text.splitlines()]

    # clones: a copy of a subcircuit under a new name, used by the listed instances only
    for clone in variant.get("clone", []):
        out, body = [], None
        for line in lines:
            words = line.split()
            if words[:2] == [".subckt", clone["cell"]]:
                body = [line.replace(f".subckt {clone['cell']}", f".subckt {clone['name']}", 1)]
            elif body is not None:
                body.append(line)
            out.append(line)
            if body is not None and words[:1] == [".ends"]:
                out.extend(body)
                body = None
        lines = out
        for user in clone["users"]:
            rule = {"cell": user.split("/")[0], "instances": [user.split("/")[1]],
                    "model": clone["cell"], "retarget": {"model": clone["name"]}}
            lines = apply_rules(lines, [rule])

    return "\n".join(apply_rules(lines, variant.get("rule", []))) + "\n"


def apply_rules(lines, rules):
    out, cell = [], "top"
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = "top"
        if not words or not line[0].lower() == "x":
            out.append(line)
            continue
        edited = [line]
        for rule in rules:
            edited = [result for part in edited for result in apply_rule(cell, part, rule)]
        out.extend(edited)
    return out


# one run

def write_deck(sample, folder, seed, variant, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    deck = (sample / "run.sp").read_text()
    if seed is None:
        for mismatch, plain in NOMINAL_SECTIONS.items():
            deck = re.sub(rf"\b{mismatch}\b", plain, deck)
    else:
        deck, count = re.subn(r"seed=\d+", f"seed={seed}", deck)
        if count != 1:
            raise SystemExit(f"{sample / 'run.sp'}: expected one seed option, found {count}")
    (folder / "run.sp").write_text(edit_netlist(deck, variant))
    (folder / "cells.spice").write_text(edit_netlist((sample / "cells.spice").read_text(), variant))
    shutil.copy(spiceinit, folder / ".spiceinit")


def run_one(sample, folder, seed, variant, spiceinit):
    write_deck(sample, folder, seed, variant, spiceinit)
    with open(folder / "run.log", "w") as log:
        try:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           timeout=TIME_LIMIT_S)
        except subprocess.TimeoutExpired:
            return {"seed": "nominal" if seed is None else seed, "error": f"stopped after {TIME_LIMIT_S} s"}
    return measure(folder, seed)


def measure(folder, seed):
    figures = {"seed": "nominal" if seed is None else seed}
    log_text = (folder / "run.log").read_text()
    found = re.search(r"isup_ua = ([-+0-9.eE]+)", log_text)
    figures["isup_ua"] = float(found.group(1)) if found else math.nan
    errors = []
    for name in ("q1", "q4"):
        table = folder / f"quality_{name}.txt"
        if not table.exists():
            errors.append(f"no {table.name}; see run.log")
            continue
        try:
            frequency, values = pulse_response(read_wrdata(table), f"bp_{name}", f"src_{name}")
            f0, q, _, _ = fit_band(frequency, {"bp": values}, QUALITY_BAND, min_points=5)
        except (DataError, FitError) as error:
            errors.append(str(error))
            continue
        figures[name] = q
        figures[f"f0_{name}_mhz"] = f0 / 1e6
    if errors:
        figures["error"] = "; ".join(errors)
    return figures


def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        if part == "nominal":
            seeds.append(None)
        elif "-" in part:
            first, last = part.split("-")
            seeds.extend(range(int(first), int(last) + 1))
        else:
            seeds.append(int(part))
    return seeds


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sample", type=Path, help="folder of one mismatch sample (run.sp, cells.spice)")
    parser.add_argument("--spiceinit", type=Path, required=True, help=".spiceinit of the same signoff run")
    parser.add_argument("--variant", type=Path, help="TOML file of clones and rules; none runs the deck as it is")
    parser.add_argument("--seeds", default="nominal,1-10", help="list such as nominal,1-10")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--write-only", action="store_true",
                        help="write the edited decks and stop, for a bench other than quality")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the runs already in --out again, without ngspice")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once (at most 2)")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 2:
        raise SystemExit("at most two ngspice runs at once")

    variant = tomllib.loads(args.variant.read_text()) if args.variant else {}
    seeds = parse_seeds(args.seeds)
    if args.write_only:
        for seed in seeds:
            folder = args.out / ("nominal" if seed is None else f"seed_{seed}")
            write_deck(args.sample, folder, seed, variant, args.spiceinit)
            print(folder)
        return 0
    folders = [args.out / ("nominal" if seed is None else f"seed_{seed}") for seed in seeds]
    if args.measure_only:
        results = [measure(folder, seed) for folder, seed in zip(folders, seeds)]
    else:
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(run_one, args.sample, folder, seed, variant, args.spiceinit)
                    for folder, seed in zip(folders, seeds)]
            results = [job.result() for job in jobs]

    columns = ["seed", "q1", "q4", "f0_q1_mhz", "f0_q4_mhz", "isup_ua"]
    lines = ["\t".join(columns)]
    for figures in results:
        row = [str(figures["seed"])]
        row += [f"{figures[key]:.4f}" if key in figures else "-" for key in columns[1:]]
        row += [figures["error"]] if "error" in figures else []
        lines.append("\t".join(row))
    for key in ("q1", "q4"):
        values = [figures[key] for figures in results if figures["seed"] != "nominal" and key in figures]
        if len(values) > 1:
            mean = sum(values) / len(values)
            sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
            target = 1.0 if key == "q1" else 4.0
            worst = max(100 * abs(value - target) / target for value in values)
            lines.append(f"# {key}: {len(values)} samples, mean {mean:.4f}, sigma {sigma:.4f}, "
                         f"worst error {worst:.2f} %")
    failed = len([figures for figures in results if "error" in figures])
    if failed:
        lines.append(f"# {failed} runs gave no Q at one setting or both")
    report = "\n".join(lines) + "\n"
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "summary.tsv").write_text(report)
    print(report, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
