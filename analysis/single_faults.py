"""Run the single-fault cases of the driver and record what reaches the electrodes.

Each case runs the single_fault bench of benches/review.toml on transistors, with the bridge and the sink
extracted, in a copy of the project: a stuck switch or signal is a patch from tests/single_faults/ applied
to the copy, and a lost clock, logic supply or reset, or a shorted or open electrode, is a bench setting.
Every case runs at tt, and the cases with the least DC margin again at ss_cold and ff_hot. The results,
failed runs too, go to build/single_faults/results.json and results.rst as each case ends.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import shutil
import subprocess
import sys
import time

from analysis.single_fault import COLUMNS, DC_LIMIT_NA, figures
from analysis.waveform import MeasurementError, read_table, spice_number

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "single_faults"
PATCHES = ROOT / "tests" / "single_faults"
CONFIG = "benches/review.toml"
BENCH = "single_fault"
LINKED = ["build/venv", "build/cosim", "build/layout"]
VDDL = {"tt": 1.8, "ss_cold": 1.60, "ff_hot": 1.95}

# Losses inside a phase, 1 us after its request: the cathodic phase runs 5.52 to 7.52 us, the anodic 9.02 to 11.02 us
IN_CATHODIC, IN_ANODIC = "6.52u", "10.02u"


def cases():
    """Every case of the analysis: (name, what it is, patch or None, bench settings)."""
    found = []
    for switch in ["hs_stim", "hs_ret", "ls_stim", "ls_ret", "sl", "s1", "s2", "s3", "s4", "rp"]:
        for state in ("closed", "open"):
            found.append((f"{switch}_{state}", f"{switch.upper()} stuck {state}", f"{switch}_{state}.patch", {}))
    found.append(("sink_on_n", "sink stuck steering into N", "sink_on_n.patch", {}))
    for phase, at in (("cathodic", IN_CATHODIC), ("anodic", IN_ANODIC)):
        found.append((f"clock_stop_{phase}", f"clock stopped in the {phase} phase", None, {"clock_stop": at}))
        found.append((f"vddl_lost_{phase}", f"VDDL lost in the {phase} phase", None, {"vddl_off": at}))
        found.append((f"reset_{phase}", f"RST_N asserted in the {phase} phase", None, {"reset_at": at}))
    found.append(("electrode_short", "electrode shorted (10 Ohm)", None, {"rload": "10"}))
    found.append(("electrode_open", "electrode open (100 kOhm)", None, {"rload": "100k"}))
    return found


def copy_project(target, patch):
    """A copy of the project's tracked files with its built views linked, and the case's patch applied."""
    if target.exists():
        shutil.rmtree(target)
    tracked = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, tracked.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    for name in LINKED:
        if not (ROOT / name).exists():
            raise MeasurementError(f"{name} is not built; run make all first")
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        os.symlink(ROOT / name, target / name)
    if patch:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCHES / patch)], cwd=target,
                              capture_output=True, text=True)
        if done.returncode:
            raise MeasurementError(f"{patch} does not apply: {done.stdout.strip()} {done.stderr.strip()}")


def run_case(case, corner):
    """One case at one corner; returns its record, with an error text where the run or its reading failed."""
    name, text, patch, settings = case
    folder = OUT / f"{name}_{corner}"
    record = {"case": name, "what": text, "corner": corner, "settings": settings, "patch": patch, "commit": commit()}
    started = time.time()
    try:
        copy_project(folder / "project", patch)
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(folder / "run")]
        for key, value in settings.items():
            command += ["--at", f"{key}={value}"]
        with open(folder / "sim.log", "w") as log:
            done = subprocess.run(command, cwd=folder / "project", stdout=log, stderr=subprocess.STDOUT)
        tables = sorted((folder / "run").rglob("single_fault.txt"))
        if done.returncode and not tables:
            raise MeasurementError(f"signoff sim exited with {done.returncode}; see {folder / 'sim.log'}")
        if len(tables) != 1:
            raise MeasurementError(f"found {len(tables)} tables of the run; see {folder / 'sim.log'}")
        load = spice_number(settings.get("rload", "1k"))
        record["figures"] = figures(read_table(tables[0], COLUMNS), VDDL[corner], load)
        record["table"] = str(tables[0].relative_to(ROOT))
    except (MeasurementError, OSError, subprocess.SubprocessError) as error:
        record["error"] = str(error)
    record["seconds"] = round(time.time() - started, 1)
    return record


def flag_text(figures):
    flags = []
    if figures["comply_flags"]:
        flags.append("COMPLY_ERR")
    if figures["test_open_flags"]:
        flags.append("TEST_OPEN")
    if not figures["test_done"]:
        flags.append("test unfinished")
    return ", ".join(flags) or "nothing"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def table_text(records):
    """The results as a reStructuredText list table, failed runs included."""
    lines = [".. Generated by analysis/single_faults.py (make single-faults) from its results.json; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Case", "     - Corner", "     - Net charge (nC)", "     - Cathodic, anodic (nC)",
             "     - Largest current (mA)", "     - DC in rest, interphase, discharge (nA)", "     - Flagged by",
             "     - DC within 10 nA"]
    order = [case[0] for case in cases()]
    corners = list(VDDL)
    for record in sorted(records, key=lambda record: (order.index(record["case"]), corners.index(record["corner"]))):
        lines.append(f"   * - {record['what']}")
        lines.append(f"     - {record['corner']}")
        if "error" in record:
            lines += [f"     - run failed: {record['error']}", "     -", "     -", "     -", "     -", "     - not judged"]
            continue
        f = record["figures"]
        lines += [f"     - {f['charge_net_nc']:.3f}", f"     - {f['charge_cathodic_nc']:.2f}, {f['charge_anodic_nc']:.2f}",
                  f"     - {f['largest_current_ma']:.3f}",
                  f"     - {f['dc_rest_na']:.3g}, {f['dc_interphase_na']:.3g}, {f['dc_discharge_na']:.3g}",
                  f"     - {flag_text(f)}", f"     - {'yes' if f['dc_worst_na'] <= DC_LIMIT_NA else 'NO'}"]
    return "\n".join(lines) + "\n"


def save(records):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(records, indent=1) + "\n")
    (OUT / "results.rst").write_text(table_text(records))


def run_all(selected, corners, jobs, records):
    work = [(case, corner) for corner in corners for case in selected]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_case, case, corner): (case, corner) for case, corner in work}
        for count, done in enumerate(concurrent.futures.as_completed(futures), 1):
            record = done.result()
            records.append(record)
            save(records)
            if "error" in record:
                status = f"FAILED: {record['error']}"
            else:
                f = record["figures"]
                status = (f"net {f['charge_net_nc']:.3f} nC, largest {f['largest_current_ma']:.3f} mA, "
                          f"worst DC {f['dc_worst_na']:.3g} nA, flagged by {flag_text(f)}")
            print(f"[{count}/{len(work)}] {record['case']} at {record['corner']}: {status} "
                  f"({record['seconds']:.0f} s)", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="cases run at once, one ngspice each (default 2)")
    parser.add_argument("--least", type=int, default=3, help="cases of least DC margin rerun at ss_cold and ff_hot")
    parser.add_argument("--only", nargs="*", help="names of the cases to run (default every case)")
    parser.add_argument("--table", action="store_true", help="only write results.rst again from results.json")
    args = parser.parse_args()
    if args.table:
        save(json.loads((OUT / "results.json").read_text()))
        print(f"wrote {OUT / 'results.rst'}")
        return
    selected = [case for case in cases() if not args.only or case[0] in args.only]
    if args.only and len(selected) != len(args.only):
        sys.exit(f"error: unknown case among {args.only}")
    print(f"running {len(selected)} single-fault cases at tt, {args.jobs} at once; results in {OUT}", flush=True)
    # With --only, the other cases' results are kept and the chosen ones' earlier runs replaced.
    records = []
    if args.only and (OUT / "results.json").exists():
        records = [record for record in json.loads((OUT / "results.json").read_text())
                   if record["case"] not in args.only]
    run_all(selected, ["tt"], args.jobs, records)
    judged = [record for record in records if "error" not in record and record["corner"] == "tt"
              and record["case"] in [case[0] for case in selected]]
    least = sorted(judged, key=lambda record: record["figures"]["dc_margin_na"])[:args.least]
    names = [record["case"] for record in least]
    if names:
        print(f"rerunning the {len(names)} cases of least DC margin at ss_cold and ff_hot: {', '.join(names)}",
              flush=True)
        run_all([case for case in selected if case[0] in names], ["ss_cold", "ff_hot"], args.jobs, records)
    failed = [record for record in records if "error" in record]
    over = [record for record in records if "error" not in record and record["figures"]["dc_worst_na"] > DC_LIMIT_NA]
    print(f"{len(records)} runs, {len(failed)} failed to run, {len(over)} over {DC_LIMIT_NA:g} nA of DC; "
          f"table in {OUT / 'results.rst'}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
