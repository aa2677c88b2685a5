#!/usr/bin/env python3
"""Place and route the sequencer with the kit's stock OpenROAD flow and print its slack and
violation figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
PERIOD_NS = 2.0
CORNERS = ("slow", "fast")

CONFIG = f"""\
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = {PLATFORM}
export VERILOG_FILES = {ROOT}/rtl/sequencer.sv
export SDC_FILE = {WORK}/sequencer.sdc

export CORNERS = {" ".join(CORNERS)}
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The deck's density rules are global. Metal3 in the core stays near 10 %, so a 70 um margin of kit
# fill around it is what brings every layer of the die above 35 %.
export CORE_MARGIN = 70
export IO_CONSTRAINTS = {WORK}/io.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = {WORK}/tracks.tcl
export FASTROUTE_TCL = {WORK}/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export NUM_CORES ?= 1
"""

# outputs drive edge_gen and the delay lines, inputs come from pins synchronous to the clock
SDC = f"""\
current_design sequencer
set clk_period {PERIOD_NS}
create_clock -name ck -period $clk_period [get_ports ck]
set_input_delay [expr {{0.2 * $clk_period}}] -clock ck [get_ports {{code[*] mode}}]
set_output_delay [expr {{0.2 * $clk_period}}] -clock ck [get_ports {{ph en code_a[*] code_b[*] mode_a mode_b}}]
# ph_f is launched by the falling edge on purpose
set_output_delay [expr {{0.2 * $clk_period}}] -clock ck -clock_fall [get_ports ph_f]
set_load 0.015 [all_outputs]
# reset is asserted asynchronously and released through the synchroniser
set_false_path -from [get_ports rst_n]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
"""

# Pins spread along whole edges left their wires across the margin on Metal3 and kept the die
# below the kit's 35 % global density, so they are gathered near the middle of two edges.
IO = """\
set_io_pin_constraint -direction input -region left:60-84
set_io_pin_constraint -direction output -region right:60-84
"""

TRACKS = "\n".join(
    [f"make_tracks Metal{layer} -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42" for layer in range(1, 6)]
    + ["make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28",
       "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0"]) + "\n"

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# one Liberty corner a session
SLACK = """\
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup = [worst_slack -max]"
puts "hold = [worst_slack -min]"
"""


def run(command, log, **env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env={**os.environ, **env}).returncode
    if status:
        tail = Path(log).read_text().splitlines()[-30:]
        sys.exit("\n".join(tail) + f"\n{command[0]} failed ({status}), log in {log}")


def corner_slack(corner, results, platform_dir):
    liberty = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}[corner]
    log = WORK / f"slack_{corner}.log"
    run(["openroad", "-no_init", "-exit", str(WORK / "slack.tcl")], log,
        RESULTS=str(results), LIBERTY=str(platform_dir / "lib" / liberty))
    text = log.read_text()
    values = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind} = (\S+)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"no {kind} slack in {log}")
        values[kind] = float(found[0])
    return values


def route_violations(logs):
    metrics = json.loads((logs / "5_2_route.json").read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        sys.exit(f"{key} missing from the route metrics")
    return int(metrics[key])


def drc_violations(report):
    """Violations of the KLayout deck, and how many of them are of its density rules."""
    database = ElementTree.parse(report).getroot()
    items = database.find("items")
    if items is None:
        sys.exit("KLayout report has no items list")
    rules = {rule.findtext("name"): rule.findtext("description", "") for rule in database.iter("category")}
    names = [item.findtext("category", "").strip("'") for item in items.findall("item")]
    density = [name for name in names if re.search(r"density|coverage", rules.get(name, ""))]
    return len(names), len(density)


def main():
    if not os.environ.get("FLOW_HOME"):
        sys.exit("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    for name, text in (("config.mk", CONFIG), ("sequencer.sdc", SDC), ("io.tcl", IO), ("tracks.tcl", TRACKS),
                       ("fastroute.tcl", FASTROUTE), ("slack.tcl", SLACK)):
        (WORK / name).write_text(text)

    # stock flow to the routed layout with the platform's metal fill
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={WORK}/config.mk", f"WORK_HOME={WORK}"]
    run(make + ["finish"], WORK / "finish.log")

    # kit fill, then the platform's KLayout deck on the filled layout
    tail = Path(PLATFORM) / "sequencer" / "base"
    platform_dir = flow_home / "platforms" / PLATFORM
    klayout = {"KLAYOUT_PATH": str(Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.tech" / "klayout"),
               "PDK": PLATFORM}
    filled = WORK / "sequencer_filled.gds"
    run(["klayout", "-zz", "-n", "sg13g2", "-rd", f"output_file={filled}", "-r", str(ROOT / "flow" / "fill.py"),
         str(WORK / "results" / tail / "6_final.gds")], WORK / "fill.log", **klayout)
    report = WORK / "drc.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={filled}", "-rd", f"report_file={report}",
         "-r", str(platform_dir / "drc" / "sg13g2_minimal.lydrc")], WORK / "drc.log", **klayout)

    slack = {corner: corner_slack(corner, WORK / "results" / tail, platform_dir) for corner in CORNERS}
    routed = route_violations(WORK / "logs" / tail)
    drc, density = drc_violations(report)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}")
    print(f"setup_slack_ns = {min(values['setup'] for values in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(values['hold'] for values in slack.values()):.4f}")
    print(f"route_violations = {routed}")
    print(f"drc_violations = {drc}")
    print(f"drc_density_violations = {density}")
    print(f"violations = {routed + drc}")


if __name__ == "__main__":
    main()
