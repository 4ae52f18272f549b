"""Controller benches in Icarus."""

import os
import re

from analysis.model import read_figures, run
from analysis.waveform import MeasurementError, main_guard, report

SOURCES = {
    "drv_ctrl_tb": ["model/hfcs_driver_model.sv", "rtl/drv_ctrl.sv", "benches/drv_ctrl_tb.sv"],
    "drv_ctrl_reset_tb": ["rtl/drv_ctrl.sv", "benches/drv_ctrl_reset_tb.sv"],
}
COUNTS = {"drv_ctrl_tb": "failures", "drv_ctrl_reset_tb": "reset_unknowns"}
SECONDS = 300
SIMULATOR_ERROR = re.compile(r"^\s*(ERROR|FATAL|Error|error|VVP error|vvp error)\b|Unable to open", re.MULTILINE)


def bench_count(text, bench, source):
    """The bench's count line, once, after a run that the simulator reported no error in."""
    error = SIMULATOR_ERROR.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise MeasurementError(f"{source}: the simulator reported an error ({line})")
    name = COUNTS[bench]
    count = read_figures(text, [name], source)[name]
    if count < 0 or count != int(count):
        raise MeasurementError(f"{source}: {name} = {count} is not a count")
    if bench == "drv_ctrl_tb":
        listed = len(re.findall(r"^FAIL:", text, re.MULTILINE))
        if listed != count:
            raise MeasurementError(f"{source}: {name} = {count:.0f} but {listed} FAIL lines")
    return int(count)


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "logic")
    os.makedirs(folder, exist_ok=True)

    counts = {}
    for bench, sources in SOURCES.items():
        print(f"== {bench}: compiling", flush=True)
        run(["iverilog", "-g2012", "-o", bench] + [os.path.join(root, path) for path in sources], folder,
            f"{bench}_compile.log", SECONDS)
        print(f"== {bench}: running", flush=True)
        text = run(["vvp", "-n", bench], folder, f"{bench}.log", SECONDS)
        for line in text.splitlines():
            if not line.startswith(COUNTS[bench]) and "$finish called" not in line:
                print(f"  {line}")
        counts[COUNTS[bench]] = bench_count(text, bench, f"{bench}.log")

    report(counts)


if __name__ == "__main__":
    main_guard(main)
