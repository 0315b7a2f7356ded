import importlib.util
import json
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("crossings", Path(__file__).resolve().parent.parent / "tools" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest frequency step between adjacent band codes at fine 0, share of f | at most 1.5 | 1.2751 | % | ss temp=-40.0 | 1.2751 | 1.2751 | met on the schematic |
| lowest frequency that the bands reach | at most 4 | 4.2 | GHz | ss temp=-40.0 | 4.2 | 4.2 | not met on the schematic |
"""
ROWS = [{"name": "band_step", "about": "largest frequency step between adjacent band codes at fine 0, share of f"},
        {"name": "band_cover_low", "about": "lowest frequency that the bands reach"}]


SIM_LOG = """osc ss temp=-40.0: cover_low_ghz=4.2, step_max_pct=1.2751, cpu_s=238.4
row band_cover_low, not met on the schematic: 4.2 GHz (at most 4) at ss temp=-40.0; see build/x/command.log
row band_step, met on the schematic: 1.2751 % (at most 1.5) at ss temp=-40.0
"""


def bench_run(tmp_path, table=TABLE, log="# osc bench at corner ss\ncpu_s = 238.4\n", exit_code=0, sim_log=SIM_LOG):
    folder = tmp_path / "ss_cold" / "osc"
    folder.mkdir(parents=True)
    (tmp_path / "ss_cold" / "osc.log").write_text(sim_log)
    (folder / "spec" / "osc" / "ss_temp_-40.0").mkdir(parents=True, exist_ok=True)
    if table is not None:
        (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "osc" / "ss_temp_-40.0" / "command.log").write_text(log)
    (tmp_path / "ss_cold" / "osc.json").write_text(json.dumps(
        {"exit": exit_code, "inputs": "x", "commit": "abc1234", "finished": "2026-12-23 05:00 UTC"}))
    return folder


def test_table_rows_by_column(tmp_path):
    bench_run(tmp_path)
    rows = crossings.table_rows(tmp_path / "ss_cold" / "osc" / "spec" / "table.md")
    assert [row["Worst"] for row in rows] == ["1.2751", "4.2"]
    assert rows[1]["Status"] == "not met on the schematic" and rows[0]["Limit"] == "at most 1.5"


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.replace("| met on the schematic |", "| met on the schematic | extra |"))
    with pytest.raises(ValueError):
        crossings.table_rows(path)
    path.write_text("no table here\n")
    with pytest.raises(ValueError):
        crossings.table_rows(path)


def test_section_gives_each_row_and_whether_it_holds(tmp_path):
    bench_run(tmp_path)
    text = "\n".join(crossings.crossing_section(tmp_path, "ss_cold", {}, ROWS))
    assert "| band_step | 1.2751 % | at most 1.5 | yes | ss_cold/osc |" in text
    assert "| band_cover_low | 4.2 GHz | at most 4 | no (not met on the schematic) | ss_cold/osc |" in text
    assert "| osc | 238 | 0 | 2026-12-23 05:00 UTC, abc1234 |  |" in text
    assert "| loop | no run | | no | ss_cold/loop |" in text
    assert "- band_cover_low (ss_cold/osc): not met on the schematic: 4.2 GHz (at most 4)" in text


def test_stopped_bench_shows_no_table_and_its_note(tmp_path):
    bench_run(tmp_path, table=None, log="# osc bench: current reference in a wrong state\ncpu_s = 31.0\n", exit_code=1,
              sim_log="row band_step, not measured: 1 of 1 runs gave no value: at ss temp=-40.0, the command of bench "
                      "osc exited with 1: cpu_s = 31.0; see x\n")
    text = "\n".join(crossings.crossing_section(tmp_path, "ss_cold", {}, ROWS))
    assert "| osc | no table | | no | ss_cold/osc |" in text
    assert "| osc | 31 | 1 | 2026-12-23 05:00 UTC, abc1234 | osc bench: current reference in a wrong state |" in text


def test_bench_output_without_cpu_line(tmp_path):
    folder = bench_run(tmp_path, log="# osc bench stopped: no raw file\n")
    assert crossings.bench_output(folder, "osc") == (None, "osc bench stopped: no raw file")


def test_entry_file_of_both_command_forms():
    assert crossings.entry_file(".venv/bin/python -m nookclock.osc") == crossings.ROOT / "nookclock" / "osc.py"
    assert crossings.entry_file("PYTHONPATH=. .venv/bin/python benches/iref/iref.py") == \
        crossings.ROOT / "benches" / "iref" / "iref.py"
    with pytest.raises(ValueError):
        crossings.entry_file("ngspice -b deck.sp")


def test_inputs_follow_the_imports_of_the_bench():
    benches, _ = crossings.config_tables()
    osc = crossings.bench_inputs("osc", benches["osc"])
    duty = crossings.bench_inputs("duty", benches["duty"])
    root = crossings.ROOT
    assert root / "nookclock" / "deck.py" in osc and root / "benches" / "osc" / "osc.sp" in osc
    assert root / "nookclock" / "loopbench.py" not in osc and root / "nookclock" / "dac.py" not in osc
    assert root / "build" / "netlist" / "nc_fine_load.spice" in osc
    assert root / "build" / "netlist" / "nc_fine_load.spice" not in duty and root / "nookclock" / "osc.py" not in duty


def test_row_without_a_figure_reads_none(tmp_path):
    table = TABLE + "| model against transistors | at most 20 |  | % | ss temp=-40.0 |  |  | not measured |\n"
    bench_run(tmp_path, table=table)
    text = "\n".join(crossings.crossing_section(tmp_path, "ss_cold", {}, ROWS))
    assert "| model against transistors | none | at most 20 | no (not measured) | ss_cold/osc |" in text
    assert "build/x/command.log" not in text
