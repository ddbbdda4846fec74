import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "sequencer.sv"
SYNTH = ROOT / "tools" / "sequencer_synth.tcl"
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
TIME_LIMIT = 600  # s for each tool run, far above the few seconds they take
SHOWN = 20

SUMMARY = re.compile(r"summary: (\d+) checks, (\d+) (failures|unknowns)")
LINES = {
    "failures": re.compile(r"case \S+: .+|(mismatch) at \d+ ns, case \S+, state \w+: expected .+, got .+"),
    "unknowns": re.compile(r"(unknown) at \d+ ns, step [^:]+: ready \S peak \S sleep \S rst \S"),
}


class LogicError(Exception):
    pass


def read_summary(text, kind):
    """Count of failures or unknowns from one bench's output, which must hold nothing else."""
    count = None
    printed = 0
    for line in text.splitlines():
        summary = SUMMARY.fullmatch(line)
        known = LINES[kind].fullmatch(line)
        if summary and summary[3] == kind and count is None:
            if int(summary[1]) == 0:
                raise LogicError("the bench made no checks")
            count = int(summary[2])
        elif known and count is None:
            printed += known[1] is not None
        else:
            raise LogicError(f"unparsed line in the {kind} output: {line!r}")
    if count is None:
        raise LogicError(f"no summary line with {kind}")
    if printed != count:
        raise LogicError(f"the summary gives {count} {kind}, but {printed} were printed")
    return count


def figures(rtl_bench_text, gate_bench_text, rtl_reset_text, gate_reset_text):
    return [
        f"failures = {read_summary(rtl_bench_text, 'failures')}",
        f"failures = {read_summary(gate_bench_text, 'failures')}",
        f"reset_unknowns = {read_summary(rtl_reset_text, 'unknowns')}",
        f"reset_unknowns = {read_summary(gate_reset_text, 'unknowns')}",
    ]


def run(command, log, env=None, limit=TIME_LIMIT):
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=limit)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {limit} s")
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout


def simulate(work, bench, sources, name):
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", str(image), str(bench)] + [str(source) for source in sources],
        work / f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], work / f"{name}.log")


def synthesise(work):
    netlist = work / "sequencer_gates.v"
    netlist.unlink(missing_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", SEQUENCER_LIBERTY=str(LIBERTY),
               SEQUENCER_JSON=str(work / "sequencer.json"), SEQUENCER_VERILOG=str(netlist))
    run(["yosys", "-q", "-l", str(work / "yosys.log"), "-c", str(SYNTH)], work / "yosys_run.log", env=env)
    if not netlist.is_file():
        raise LogicError(f"yosys wrote no {netlist}")
    return netlist


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        for model in [LIBERTY] + CELL_MODELS:
            if not model.is_file():
                raise LogicError(f"{model} is missing")
        netlist = synthesise(work)
        gates = [netlist] + CELL_MODELS
        rtl_bench = simulate(work, BENCHES / "sequencer_tb.sv", [RTL], "sequencer_rtl")
        gate_bench = simulate(work, BENCHES / "sequencer_tb.sv", gates, "sequencer_gates")
        rtl_reset = simulate(work, BENCHES / "reset_tb.sv", [RTL], "reset_rtl")
        gate_reset = simulate(work, BENCHES / "reset_tb.sv", gates, "reset_gates")
        lines = figures(rtl_bench, gate_bench, rtl_reset, gate_reset)
    except LogicError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        return 1

    runs = [("RTL bench", rtl_bench), ("gate bench", gate_bench),
            ("RTL reset test", rtl_reset), ("gate reset test", gate_reset)]
    for title, text in runs:
        misses = [line for line in text.splitlines() if line.startswith(("mismatch", "unknown"))]
        print(f"{title}: {text.splitlines()[-1]}")
        for line in misses[:SHOWN]:
            print(f"  {line}")
        if len(misses) > SHOWN:
            print(f"  ... {len(misses) - SHOWN} more in {work}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
