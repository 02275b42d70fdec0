"""docfin_digital through the stock OpenROAD flow, then OpenSTA on the routed design at slow and at fast."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

from .decode import decode_table
from .decoder_bench import LATCH_PS, SWEEP_BENCH, BenchError, compare, sweep_words, write_words

CONFIG = "flow/config.mk"
STA_SCRIPT = "flow/sta.tcl"
DESIGN = "docfin_digital"
LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}
CELL_MODELS = ("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v",
               "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v")


class FlowError(RuntimeError):
    """A flow step that failed, or a report that could not be read."""


def route_violations(path):
    """Design-rule violations left by detailed routing, from the flow's metrics of that step."""
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except (OSError, ValueError) as error:
        raise FlowError(f"route metrics {path} cannot be read: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics {path} hold no count of detailedroute__route__drc_errors")
    return value


def slacks(text, corner):
    """Worst setup and hold slack in ns from the printout of flow/sta.tcl at one corner."""
    found = {}
    for kind in ("setup", "hold"):
        name = f"{kind}_slack_{corner}_ns"
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"the timing report holds {len(values)} lines of {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise FlowError(f"{name} is no number: {values[0]}") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{name} = {values[0]}: no path was timed")
        found[name] = value
    return found


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        with open(log_path) as log:
            tail = log.read()[-3000:]
        raise FlowError(f"{' '.join(command[:3])} ... exited with {result.returncode}:\n{tail}")
    with open(log_path) as log:
        return log.read()


def routed_sweep(folder, netlist):
    """Failures of the routed netlist, on the kit's functional cell models, in the decoder bench's sweep."""
    options = os.path.join(folder, "routed.f")
    with open(options, "w") as stream:
        stream.write("+timescale+1ps/1ps\n")
    program = os.path.join(folder, "routed.vvp")
    models = [os.path.expandvars(path) for path in CELL_MODELS]
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", program, "-c", options, *models, netlist,
         SWEEP_BENCH], os.path.join(folder, "routed.build.log"))
    words = sweep_words()
    stimulus = os.path.join(folder, "words.hex")
    write_words(stimulus, words)
    codes, flags = decode_table()
    failures = 0
    for latch in LATCH_PS:
        log = os.path.join(folder, f"routed_{latch}ps.txt")
        run(["vvp", "-n", program, f"+words={stimulus}", f"+log={log}", f"+latch_ps={latch}"],
            os.path.join(folder, f"routed_{latch}ps.log"))
        try:
            failures += compare(log, words, codes, flags)[0]
        except BenchError as error:
            raise FlowError(str(error)) from None
    return failures


def flow(folder, cores):
    root = os.getcwd()
    work = os.path.abspath(os.path.join(folder, "orfs"))
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={root}/{CONFIG}", f"WORK_HOME={work}", f"DOCFIN_ROOT={root}",
         f"NUM_CORES={cores}"], os.path.join(folder, "flow.log"))
    minutes = (time.monotonic() - start) / 60

    results = os.path.join(work, "results", "sky130hd", DESIGN, "base")
    logs = os.path.join(work, "logs", "sky130hd", DESIGN, "base")
    figures = {"route_violations": route_violations(os.path.join(logs, "5_2_route.json"))}
    for corner, name in CORNERS.items():
        environment = dict(os.environ, CORNER=corner, LIBERTY=os.path.expandvars(LIBERTY.format(name)),
                           NETLIST=os.path.join(results, "6_final.v"), SPEF=os.path.join(results, "6_final.spef"),
                           SDC=os.path.join(results, "6_final.sdc"))
        for key in ("LIBERTY", "NETLIST", "SPEF", "SDC"):
            if not os.path.isfile(environment[key]):
                raise FlowError(f"{environment[key]} is missing")
        text = run(["sta", "-no_init", "-no_splash", "-exit", STA_SCRIPT], os.path.join(folder, f"sta_{corner}.log"),
                   environment)
        figures |= slacks(text, corner)
    figures["routed_netlist_failures"] = routed_sweep(folder, os.path.join(results, "6_final.v"))

    print(f"flow_minutes = {minutes:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    try:
        flow(arguments.folder, arguments.cores)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
