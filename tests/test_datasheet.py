"""Datasheet generator"""

import json

import pytest

from ringinject import area, datasheet, plots

CONFIG = """\
[[spec]]
name = "ftl_bandwidth"
figure = "model.ftl_bw_mhz"
about = "Loop bandwidth (model)"

[[spec]]
name = "output_edge"
figure = "outbuf.edge_ps"
about = "Far-end edge (transistors)"
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop bandwidth (model) | at least 3, at most 6 | 3.7 | MHz | ss ndiv=16 | 3.7 | 4.1 | met |
| Far-end edge (transistors) | at most 25 | 16.5 | ps | ss | 6.9 | 16.5 | met on the schematic |
"""


def write_run(tmp_path, table=TABLE):
    spec = tmp_path / "run" / "spec"
    (spec / "model" / "tt_ndiv_16").mkdir(parents=True)
    (spec / "table.md").write_text(table)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     "output_edge,ss,16.5,ps,schematic\n")
    (spec / "model" / "tt_ndiv_16" / "command.log").write_text(
        "[model] fitting\nloop_gain = 0.0337\n    x = f(y)\n")
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return tmp_path / "run", config


def test_rows_carry_their_source_and_pending(tmp_path):
    run, config = write_run(tmp_path)
    pending = tmp_path / "pending"
    pending.write_text("ringinject:spec:ftl_bandwidth   not met at ff\n")
    text = datasheet.build(run, config, pending)
    assert "| ftl_bandwidth | at least 3, at most 6 | 3.7 | MHz | ss ndiv=16 | model | met, pending |" in text
    assert "| output_edge | at most 25 | 16.5 | ps | ss | schematic | met on the schematic |" in text
    assert "| loop_gain |  | 0.0337 |" in text


def test_printed_figures_skip_code_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("a = 1.5\nb = -2e-3\n  outputs = logic_outputs(vvp)\nc = nan\n")
    assert datasheet.printed_figures(log) == pytest.approx({"a": 1.5, "b": -0.002, "c": float("nan")},
                                                           nan_ok=True)


def test_missing_table_fails(tmp_path):
    run, config = write_run(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.build(run, config, tmp_path / "none")


def test_garbled_table_fails(tmp_path):
    run, config = write_run(tmp_path, TABLE.replace("| met |\n", "| met | extra |\n"))
    with pytest.raises(datasheet.DatasheetError, match="cells"):
        datasheet.build(run, config, tmp_path / "none")


def test_row_in_no_configuration_fails(tmp_path):
    run, config = write_run(tmp_path, TABLE.replace("Far-end edge", "Near-end edge"))
    with pytest.raises(datasheet.DatasheetError, match="no configuration"):
        datasheet.build(run, config, tmp_path / "none")


def analog_estimate():
    totals = area.Totals(fins=10, devices=2, farads=2e-15)
    return area.table({"dco": totals})


def test_area_from_flow_and_devices(tmp_path):
    run, config = write_run(tmp_path)
    flow = run / "spec" / "flow" / "tt"
    flow.mkdir(parents=True)
    (flow / "command.log").write_text("[flow] routing\ncells = 812\narea_um2 = 95.25\n")
    text = datasheet.build(run, config, tmp_path / "none", analog=analog_estimate())
    assert "takes 95.2 um2 of standard cells in 812 cells" in text
    assert "| dco | 2 | 10 | 2.0 |" in text


def test_area_without_flow_says_so(tmp_path):
    run, config = write_run(tmp_path)
    text = datasheet.build(run, config, tmp_path / "none", analog=analog_estimate())
    assert "holds no run of bench flow" in text


def test_recorded_runs(tmp_path):
    run, config = write_run(tmp_path)
    records = tmp_path / "runs.toml"
    records.write_text('[[run]]\ncommand = "make noise"\nsource = "estimate"\nrun = "build/runs/x"\n'
                       'figures = { jitter_ps = "0.66 ps" }\n')
    text = datasheet.build(run, config, tmp_path / "none", recorded=records)
    assert "| `make noise` | jitter_ps | 0.66 ps | estimate | build/runs/x |" in text


def test_recorded_run_without_its_run_fails(tmp_path):
    run, config = write_run(tmp_path)
    records = tmp_path / "runs.toml"
    records.write_text('[[run]]\ncommand = "make noise"\nsource = "estimate"\nfigures = { a = "1" }\n')
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.build(run, config, tmp_path / "none", recorded=records)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.build(run, config, tmp_path / "none", recorded=tmp_path / "absent.toml")


def noise_data():
    return {"label": "tt", "frequency_hz": [1e4, 1e6, 1e8], "free_dbc": [-60, -85, -125],
            "parts_dbc": {"ring white": [-130, -120, -140]}, "total_dbc": [-129, -119, -139]}


def test_plots_drawn_from_run_data(tmp_path):
    run, config = write_run(tmp_path)
    noise = run / "spec" / "noise" / "tt"
    noise.mkdir(parents=True)
    (noise / "phase_noise.json").write_text(json.dumps(noise_data()))
    text = datasheet.build(run, config, tmp_path / "none", img_dir=tmp_path / "img")
    assert (tmp_path / "img" / "noise_by_source.png").stat().st_size > 1000
    assert "![phase noise by source](img/noise_by_source.png)" in text


def test_plot_without_data_says_so(tmp_path):
    run, config = write_run(tmp_path)
    text = datasheet.build(run, config, tmp_path / "none", img_dir=tmp_path / "img")
    assert "is not drawn, because this run holds no noise/tt/phase_noise.json" in text


def test_plot_data_garbled_or_short_fails(tmp_path):
    path = tmp_path / "phase_noise.json"
    path.write_text("{not json")
    with pytest.raises(plots.PlotError):
        plots.read(path, plots.PHASE_NOISE_KEYS)
    data = noise_data()
    del data["total_dbc"]
    path.write_text(json.dumps(data))
    with pytest.raises(plots.PlotError, match="total_dbc"):
        plots.read(path, plots.PHASE_NOISE_KEYS)
