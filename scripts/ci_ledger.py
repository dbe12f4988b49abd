#!/usr/bin/env python3
"""Core-seconds of a signoff run, a line a bench, from its run folders."""
import argparse
import json
import sys
from collections import defaultdict
from pathlib import Path


class LedgerError(Exception):
    pass


# A deck's run writes run.log (ngspice's log) after its command line
# run.log.cmd; a command bench (the model, the logic, the flow) writes
# command.log after command.log.cmd.
LOGS = ("run.log", "command.log")


def run_seconds(folder, log):
    # a run starts when signoff writes its command line and ends with the
    # last file it or its post script writes
    start = folder / f"{log}.cmd"
    if not (folder / log).is_file():
        raise LedgerError(f"{folder}: no {log}")
    stamps = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file() and not p.is_symlink()]
    return max(stamps) - start.stat().st_mtime


def run_bench(folder, spec):
    # spec/BENCH/CORNER[_sample_N]
    parts = folder.relative_to(spec).parts
    if len(parts) != 2:
        raise LedgerError(f"{folder}: not a spec/BENCH/CORNER run folder")
    return parts[0]


def configuration(root):
    report = root / "report.json"
    if not report.is_file():
        raise LedgerError(f"{root}: no report.json")
    try:
        checks = json.loads(report.read_text())["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise LedgerError(f"{report}: unreadable ({error})") from None

    rows = defaultdict(lambda: [0, 0.0])
    specs = [(root / "spec", "")]
    specs += [(fault, f"fault {fault.parent.parent.name}: ")
              for fault in sorted((root / "faults").glob("*/run/spec"))]
    for spec, prefix in specs:
        for log in LOGS:
            for cmd in spec.rglob(f"{log}.cmd"):
                row = rows[prefix + run_bench(cmd.parent, spec)]
                row[0] += 1
                row[1] += run_seconds(cmd.parent, log)

    # checks that run no deck (drc, lvs, pex, the faults' builds): their
    # wall seconds, on one core
    for name, check in checks.items():
        if name in ("spec", "faults"):
            continue
        seconds = float(check.get("seconds", 0.0))
        if seconds >= 0.5:
            rows[f"check {name}"] = [1, seconds]
    for build in sorted((root / "faults").glob("*/build.log")):
        patch = build.parent / "patch.log"
        begun = (patch if patch.is_file() else build).stat().st_mtime
        rows[f"fault {build.parent.name}: build"] = [1, build.stat().st_mtime - begun]
    return dict(rows)


def ledger(roots):
    if not roots:
        raise LedgerError("no signoff run folder given")
    table = {}
    for root in roots:
        root = Path(root)
        if not root.is_dir():
            raise LedgerError(f"{root}: no such run folder")
        rows = configuration(root)
        if not any(not key.startswith("check ") for key in rows):
            raise LedgerError(f"{root}: no bench run found")
        table[root.name] = rows
    return table


def render(table):
    lines = [f"{'configuration':<16} {'bench':<44} {'runs':>5} {'core-s':>8}"]
    total = 0.0
    for name, rows in table.items():
        for bench, (count, seconds) in sorted(rows.items(), key=lambda kv: -kv[1][1]):
            lines.append(f"{name:<16} {bench:<44} {count:>5} {seconds:>8.0f}")
            total += seconds
    runs = sum(count for rows in table.values() for count, _ in rows.values())
    lines.append(f"{'total':<16} {'every configuration':<44} {runs:>5} {total:>8.0f}")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff run folders, build/signoff/NAME")
    args = parser.parse_args(argv)
    try:
        text, _ = render(ledger(args.folders))
    except LedgerError as error:
        print(f"ci_ledger: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
