# ==============================================================================
# test_flow_report.py  --  the flow bench's reading of its reports
# ==============================================================================
import importlib.util
import json
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


# ------------------------------------------------------------------------------
# Figures printed by the report session
# ------------------------------------------------------------------------------
def test_reads_each_figure():
    text = "junk\nsetup_slack_slow_ns = 3.2100\ncells = 19984\n"
    figures = flow_bench.parse_figures(text, ("setup_slack_slow_ns", "cells"))
    assert figures == {"setup_slack_slow_ns": 3.21, "cells": 19984}


def test_missing_figure_fails():
    with pytest.raises(flow_bench.FlowError, match="printed 0 times"):
        flow_bench.parse_figures("cells = 10\n", ("cells", "power_mw"))


def test_repeated_figure_fails():
    with pytest.raises(flow_bench.FlowError, match="printed 2 times"):
        flow_bench.parse_figures("cells = 10\ncells = 11\n", ("cells",))


@pytest.mark.parametrize("value", ["INF", "nan", "-", "1.0e30", "-1e+30"])
def test_unreadable_or_unconstrained_slack_fails(value):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.parse_figures(f"hold_slack_fast_ns = {value}\n", ("hold_slack_fast_ns",))


# ------------------------------------------------------------------------------
# The router's own count
# ------------------------------------------------------------------------------
def test_route_errors_read(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    assert flow_bench.route_errors(metrics) == 3


def test_route_errors_missing_file_or_key_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="missing"):
        flow_bench.route_errors(tmp_path / "5_2_route.json")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__wirelength": 10}))
    with pytest.raises(flow_bench.FlowError, match="drc_errors missing"):
        flow_bench.route_errors(metrics)


# ------------------------------------------------------------------------------
# Settings that follow the RTL and the specification
# ------------------------------------------------------------------------------
def test_top_module_is_in_rtl():
    config = (ROOT / "flow" / "config.mk").read_text()
    top = re.search(r"(?m)^export DESIGN_NAME\s*=\s*(\w+)", config).group(1)
    modules = set()
    for source in (ROOT / "rtl").glob("*.sv"):
        modules |= set(re.findall(r"(?m)^module\s+(\w+)", source.read_text()))
    assert top in modules


def test_constraints_at_ref_with_five_percent_derate():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    assert re.search(r"(?m)^set ref_period 20\.0$", sdc)
    for early_late, factor in (("early", "0.95"), ("late", "1.05")):
        for kind in ("cell_delay", "net_delay"):
            assert re.search(rf"(?m)^set_timing_derate -{early_late}\s+-{kind}\s+{factor}$", sdc)
