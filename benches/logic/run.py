# =====================================================================
#  run.py -- logic bench, proof and Icarus benches
# =====================================================================
# A proof that fails or stays undecided counts as one failure and the run
# still prints its figures. A tool that crashes, or a report that can't
# be read, ends the run with exit status 1.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT               = Path(__file__).resolve().parents[2]
HERE               = Path(__file__).resolve().parent
KIT                = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIB                = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
TOP                = "sahra_logic"
LEAST_TB_CHECKS    = 100000
LEAST_RESET_CHECKS = 10000

# The clock edges and the asynchronous clear stay in the model through
# clk2fflogic, so a flop of the wrong edge or a missing clear fails. The
# base case starts from a cycle with rstn low.
PROOF = """\
# kit-cell netlist and RTL
read_liberty -ignore_miss_func {lib}
read_verilog {gate}
hierarchy -check -top {top}
flatten
rename {top} gate
read_slang {rtl}
rename {top} gold
proc
opt_clean
# edges as logic
clk2fflogic
opt_clean
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
# induction
sat -verify -prove-asserts -tempinduct -set-at 1 in_rstn 0 -maxsteps 12 -show-inputs miter
"""


class BenchError(RuntimeError):
    pass


def run(command, log, cwd, env=None, timeout=300):
    try:
        done = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}")
    output = done.stdout + done.stderr
    Path(log).write_text(output)
    return done.returncode, output


def figure(text, name, where):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{where}: no single '{name} = N' line in its report")
    return int(found[0])


def prove(work, rtl, spice):
    gate = work / "sahra_logic_gate.v"
    status, output = run([sys.executable, str(HERE / "spice_to_verilog.py"), str(spice), TOP, "-o", str(gate)],
                         work / "spice_to_verilog.log", ROOT)
    if status != 0:
        raise BenchError(f"spice_to_verilog failed: {output.strip()}")
    script = work / "equivalence.ys"
    script.write_text(PROOF.format(lib=LIB, gate=gate, top=TOP, rtl=rtl))
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    status, output = run(["yosys", "-q", "-l", str(work / "equivalence.log"), "-s", str(script)],
                         work / "equivalence.out", work, env)
    log = (work / "equivalence.log").read_text() if (work / "equivalence.log").exists() else output
    proved = "Induction step proven: SUCCESS!" in log
    failed = ("proof did fail" in log or "model found for base case: FAIL!" in log
              or "Reached maximum number of time steps" in log)
    if status == 0 and proved and not failed:
        return True, "proved"
    if failed or (status == 0 and not proved):
        reason = "counterexample" if "FAIL!" in log else "undecided"
        return False, reason
    raise BenchError(f"yosys failed (exit {status}); see {work / 'equivalence.log'}:\n"
                     + "\n".join(output.strip().splitlines()[-5:]))


def simulate(work, name, bench, rtl):
    binary = work / f"{name}.vvp"
    status, output = run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(rtl)],
                         work / f"{name}.compile.log", work)
    if status != 0:
        raise BenchError(f"iverilog failed on {bench.name}:\n{output.strip()}")
    status, output = run(["vvp", "-n", str(binary)], work / f"{name}.log", work)
    if status != 0:
        raise BenchError(f"vvp failed on {bench.name} (exit {status})")
    shown = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in shown[:20]:
        print(f"{name}: {line}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench of sahra_logic")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    parser.add_argument("--root", default=".", help="project root whose rtl is judged")
    parser.add_argument("--spice", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist holding sahra_logic (default $SIGNOFF_NETLIST, else spice/logic.sp)")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl = root / "rtl" / "sahra_logic.sv"
    spice = Path(args.spice).resolve() if args.spice else root / "spice" / "logic.sp"
    try:
        proved, how = prove(work, rtl, spice)
        print(f"logic: equivalence of {TOP} in {spice} and rtl/sahra_logic.sv {how}")

        text = simulate(work, "tb", HERE / "sahra_logic_tb.sv", rtl)
        tb_checks = figure(text, "tb_checks", "self-checking bench")
        tb_failures = figure(text, "tb_failures", "self-checking bench")
        if tb_checks < LEAST_TB_CHECKS:
            raise BenchError(f"self-checking bench made {tb_checks} checks, fewer than {LEAST_TB_CHECKS}")

        text = simulate(work, "reset", HERE / "sahra_logic_reset_tb.sv", rtl)
        reset_checks = figure(text, "reset_checks", "reset test")
        reset_unknowns = figure(text, "reset_unknowns", "reset test")
        if reset_checks < LEAST_RESET_CHECKS:
            raise BenchError(f"reset test made {reset_checks} checks, fewer than {LEAST_RESET_CHECKS}")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"equivalence_proved = {int(proved)}")
    print(f"tb_checks = {tb_checks}")
    print(f"tb_failures = {tb_failures}")
    print(f"reset_checks = {reset_checks}")
    print(f"reset_unknowns = {reset_unknowns}")
    print(f"failures = {tb_failures + reset_unknowns + (0 if proved else 1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
