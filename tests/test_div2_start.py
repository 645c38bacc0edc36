"""The drawn duty corrector's start table: its sources and the choice of entry."""
import json

import pytest

from benches import div2_start, spicerun


def test_table_belongs_to_the_present_drawing_and_schematics():
    table = json.loads(spicerun.DIV2_START_TABLE.read_text())
    assert table["sources_sha1"] == div2_start.source_hashes(), \
        "the drawing or a schematic changed since the table was made: run make div2-start"


def test_every_condition_is_in_the_table():
    entries = json.loads(spicerun.DIV2_START_TABLE.read_text())["entries"]
    have = {(e["vdd"], e["temp"]) for e in entries}
    assert {(vdd, temp) for _, vdd, temp in div2_start.CONDITIONS} == have


def test_nearest_supply_and_temperature_of_the_same_process(tmp_path):
    table = tmp_path / "t.json"
    table.write_text(json.dumps({"entries": [
        dict(process="ss", vdd=1.14, temp=125, div2_vc=0.6, div2_o1=0.5, div2_m=0.5),
        dict(process="ss", vdd=1.14, temp=-40, div2_vc=0.7, div2_o1=0.6, div2_m=0.6),
        dict(process="tt", vdd=1.2, temp=27, div2_vc=0.8, div2_o1=0.7, div2_m=0.7)]}))
    cold = spicerun.div2_start_values(dict(process="ss", vdd=1.14, temp=0), table)
    assert cold["div2_vc"] == 0.7
    hot = spicerun.div2_start_values(dict(process="ss", vdd=1.2, temp=100), table)
    assert hot["div2_vc"] == 0.6


def test_a_process_without_an_entry_fails(tmp_path):
    table = tmp_path / "t.json"
    table.write_text(json.dumps({"entries": [dict(process="tt", vdd=1.2, temp=27, div2_vc=0.8,
                                                  div2_o1=0.7, div2_m=0.7)]}))
    with pytest.raises(spicerun.SimulationError):
        spicerun.div2_start_values(dict(process="ff", vdd=1.26, temp=-40), table)
