import json
import shutil
from pathlib import Path

import pytest

from tools.datasheet import (
    DatasheetError,
    build_rows,
    check_psrr_rows,
    generate,
    load_config,
    photocurrent_table,
    psrr_at,
    psrr_worst,
    read_pending,
    read_photocurrent_log,
    read_photocurrent_runs,
    read_psrr,
    read_report,
    read_trim_log,
    read_values,
    rows_table,
    run_source,
)

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
RUNS = CASE / "runs"
BROKEN = CASE / "broken"
DEMO = [("demo", "Demo filter")]
SECTIONS = "doc/datasheet_sections.in.md"
PHOTOCURRENT_RUNS = RUNS / "demo.sim.photocurrent"
PSRR_RUNS = RUNS / "demo" / "spec" / "psrr"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# worst over 10 kHz to 1 MHz of the psrr.dat inputs, in uA/V
PSRR_WORST = {"tt": (30.0, 4.0), "ss_cold": (15.0, 6.0), "ff_hot": (60.0, 3.2)}
PSRR_ROWS = """
[[spec]]
name = "ilp_supply"
figure = "psrr.ilp_ua_per_v"
unit = "uA/V"
max = 100

[[spec]]
name = "ibp_supply"
figure = "psrr.ibp_ua_per_v"
unit = "uA/V"
max = 10
"""


def demo_rows(runs=RUNS):
    config = load_config(CASE, "demo")
    values = read_values(runs / "demo" / "spec" / "values.csv")
    report = read_report(runs / "demo" / "report.json")
    pending = read_pending(CASE / "signoff" / "pending")
    entries = build_rows(config, values, report, pending, run_source(runs, config))
    return {entry["row"]["name"]: entry for entry in entries}


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    return runs


def demo_root(tmp_path):
    """The demo case with rows that judge psrr.dat, as a sign-off run with the psrr bench leaves them."""
    root = tmp_path / "root"
    shutil.copytree(CASE, root)
    config = root / "signoff" / "demo.toml"
    config.write_text(config.read_text() + PSRR_ROWS)

    values = root / "runs" / "demo" / "spec" / "values.csv"
    lines = [f"{row},{corner},{worst[index]:g},uA/V,layout\n" for index, row in enumerate(("ilp_supply", "ibp_supply"))
             for corner, worst in PSRR_WORST.items()]
    values.write_text(values.read_text() + "".join(lines))

    path = root / "runs" / "demo" / "report.json"
    report = json.loads(path.read_text())
    for row, worst in (("ilp_supply", 60.0), ("ibp_supply", 6.0)):
        report["figures"][f"spec.{row}"] = worst
        report["checks"]["spec"]["items"].append({"name": row, "status": "pass", "text": f"{worst:g} uA/V"})
    path.write_text(json.dumps(report))
    return root, root / "runs"


def generate_demo(root, runs):
    return generate(root, build=runs, plot=False, configs=DEMO, trim_config="demo", template=SECTIONS)


def read_demo_psrr(runs=RUNS):
    return {corner: read_psrr(runs / "demo" / "spec" / "psrr" / corner / "psrr.dat") for corner in CORNERS}


# Figures of each row

def test_worst_is_the_reported_figure_at_its_where():
    rows = demo_rows()
    assert rows["lp_cutoff"]["worst"] == 128.4
    assert rows["lp_cutoff"]["where"] == "ss_cold"
    assert rows["offset"]["worst"] == -93.25
    assert rows["offset"]["where"] == "tt temp=105, 3sigma of 50 samples"
    assert rows["lp_dc_gain_range"]["worst"] == 0.31
    assert rows["lp_dc_gain_range"]["where"] == "ff_hot temp=105 vdd=1.98"
    assert rows["loop_margin"]["worst"] == 64.6
    assert rows["loop_margin"]["where"] == "ff_hot"


def test_tt_figure():
    rows = demo_rows()
    assert rows["lp_cutoff"]["tt"] == (145.2, {})
    assert rows["loop_margin"]["tt"] == (69.2, {})
    assert rows["cutoff_tempco"]["tt"] == (8.7, {})


def test_tt_figure_at_the_typical_temperature_nearest_the_limit():
    # both ends of mean +/- 3 sigma at 27 C; 80.5 is 19.5 nA from the limit, -66 is 34 nA
    assert demo_rows()["offset"]["tt"] == (80.5, {})


def test_tt_figure_of_a_swept_row_names_its_setting():
    # no tt point at 1.8 V and 27 C; -0.12 dB is the nearest to the 0.5 dB window
    assert demo_rows()["lp_dc_gain_range"]["tt"] == (-0.12, {"temp": "-40", "vdd": "1.98"})


def test_figures_do_not_depend_on_the_order_of_values(tmp_path):
    runs = copy_runs(tmp_path)
    path = runs / "demo" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header] + lines[::-1]) + "\n")
    forward, backward = demo_rows(), demo_rows(runs)
    for name in forward:
        for key in ("tt", "worst", "where"):
            assert backward[name][key] == forward[name][key], (name, key)


def test_source_and_origin():
    rows = demo_rows()
    assert rows["lp_cutoff"]["source"] == "extracted core, schematic bias"
    assert rows["model_cutoff"]["source"] == "model against transistors"
    assert rows["lp_cutoff"]["row"]["origin"] == "specification"
    assert rows["loop_margin"]["row"]["origin"] == "project"


def test_schematic_source_without_a_drawn_cell():
    config = dict(load_config(CASE, "demo"), drawn=())
    assert run_source(RUNS, config) == "schematic"


def test_drawn_cell_needs_its_extracted_netlist(tmp_path):
    runs = copy_runs(tmp_path)
    netlist = runs / "demo" / "netlists" / "tutti_core.spice"
    netlist.write_text("* tutti_core\n.subckt tutti_core vdd vss\n.ends\n")
    with pytest.raises(DatasheetError, match="extracted by Magic"):
        run_source(runs, load_config(CASE, "demo"))
    netlist.unlink()
    with pytest.raises(DatasheetError, match="not found"):
        run_source(runs, load_config(CASE, "demo"))


# Status

def test_pending_row_is_not_measured_with_its_reason():
    entry = demo_rows()["model_cutoff"]
    assert entry["status"] == "not measured"
    assert entry["worst"] is None and entry["tt"] is None
    line = next(line for line in rows_table([entry]).splitlines() if "model_cutoff" in line)
    assert "not measured: the model and its command bench are not built yet" in line


def test_stretch_row_is_marked():
    line = next(line for line in rows_table(list(demo_rows().values())).splitlines() if "cutoff_tempco" in line)
    assert "missed (stretch, gates nothing)" in line
    assert "| 8.7 | 8.7 | tt |" in line


def test_stretch_row_needs_its_note(tmp_path):
    runs = copy_runs(tmp_path)
    report = runs / "demo" / "report.json"
    report.write_text(report.read_text().replace("stretch row cutoff_tempco, missed", "row cutoff_tempco"))
    with pytest.raises(DatasheetError, match="stretch note"):
        demo_rows(runs)


# Disagreeing inputs

def test_report_figure_must_be_among_the_values(tmp_path):
    runs = copy_runs(tmp_path)
    report = runs / "demo" / "report.json"
    report.write_text(report.read_text().replace('"spec.lp_cutoff": 128.4', '"spec.lp_cutoff": 218.4'))
    with pytest.raises(DatasheetError, match="none of values.csv"):
        demo_rows(runs)


def test_unknown_row_in_values(tmp_path):
    runs = copy_runs(tmp_path)
    path = runs / "demo" / "spec" / "values.csv"
    path.write_text(path.read_text() + "lp_thd,tt,0.16,%,schematic\n")
    with pytest.raises(DatasheetError, match="lp_thd"):
        demo_rows(runs)


def test_unknown_corner_in_values(tmp_path):
    runs = copy_runs(tmp_path)
    path = runs / "demo" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("loop_margin,ss_cold", "loop_margin,sf_cold"))
    with pytest.raises(DatasheetError, match="unknown corner sf_cold"):
        demo_rows(runs)


def test_met_row_without_values(tmp_path):
    runs = copy_runs(tmp_path)
    path = runs / "demo" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("loop_margin")))
    with pytest.raises(DatasheetError, match="loop_margin is met"):
        demo_rows(runs)


def test_garbled_report(tmp_path):
    runs = copy_runs(tmp_path)
    report = runs / "demo" / "report.json"
    report.write_text(report.read_text()[:200])
    with pytest.raises(DatasheetError, match="not JSON"):
        demo_rows(runs)
    report.write_text('{"name": "demo", "verdict": "OPEN", "figures": {}}')
    with pytest.raises(DatasheetError, match="checks"):
        demo_rows(runs)


# Missing and garbled files

@pytest.mark.parametrize("name, message", [
    ("values_not_number.csv", "'12x.4' is not a number"),
    ("values_short_line.csv", "line 3 has 3 fields"),
    ("values_header.csv", "header"),
    ("values_header_only.csv", "no values"),
    ("values_nan.csv", "'nan' is not a number"),
])
def test_garbled_values(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_values(BROKEN / name)


def test_missing_values():
    with pytest.raises(DatasheetError, match="not found"):
        read_values(BROKEN / "values.csv")


def test_trim_log():
    assert read_trim_log(RUNS / "demo" / "spec" / "trim" / "tt" / "post.log") == [
        112.5, 120, 128, 136, 145, 155, 165, 176]


@pytest.mark.parametrize("name, message", [
    ("post_no_code7.log", "fc_code7_khz missing"),
    ("post_cut_line.log", "line 9 is not 'name = number'"),
    ("post_not_number.log", "'17x6' is not a number"),
    ("post_empty.log", "fc_code0_khz missing"),
])
def test_garbled_trim_log(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_trim_log(BROKEN / name)


def test_missing_trim_log():
    with pytest.raises(DatasheetError, match="not found"):
        read_trim_log(BROKEN / "post.log")


# Whole datasheet

def test_generated_datasheet(tmp_path):
    text = generate_demo(*demo_root(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "# demo datasheet"
    assert lines[2].startswith("Generated by tools/datasheet.py")
    assert "From `signoff run signoff/demo.toml` of " in text
    assert "| 4 (untrimmed) | 3'b100 | 145.0 | +6.62 | 140.0 | +7.69 | 240.0 | +4.35 |" in text
    assert "not measured: the model and its command bench are not built yet" in text
    assert "| `model_record` | the THD-against-amplitude record is not built |" in text
    assert "has not been run yet" in text


def test_generated_datasheet_fails_without_a_trim_log(tmp_path):
    root, runs = demo_root(tmp_path)
    (runs / "demo" / "spec" / "trim" / "ff_hot" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="ff_hot/post.log: file not found"):
        generate_demo(root, runs)


def test_template_placeholders(tmp_path):
    root, runs = demo_root(tmp_path)
    template = root / SECTIONS
    template.write_text(template.read_text().replace("{{trim}}", "{{trim_table}}"))
    with pytest.raises(DatasheetError, match="trim_table"):
        generate_demo(root, runs)


def test_template_without_the_new_sections(tmp_path):
    root, runs = demo_root(tmp_path)
    with pytest.raises(DatasheetError, match="the template lacks photocurrent, psrr"):
        generate(root, build=runs, plot=False, configs=DEMO, trim_config="demo")


def test_model_record_is_included_when_present(tmp_path):
    root, runs = demo_root(tmp_path)
    (root / "doc" / "model_thd.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    (root / "doc" / "model_thd.md").write_text(
        "# Model THD\n\nSweep at tt.\n\n| Amplitude (uA rms) | THD (%) |\n|---|---|\n| 0.7 | 0.15 |\n")
    text = generate_demo(root, runs)
    assert "![THD against amplitude, model](model_thd.png)" in text
    assert "| 0.7 | 0.15 |" in text
    assert "has not been run yet" not in text


def test_model_table_without_a_table(tmp_path):
    root, runs = demo_root(tmp_path)
    (root / "doc" / "model_thd.md").write_text("# Model THD\n\nNo sweep.\n")
    with pytest.raises(DatasheetError, match="no table"):
        generate_demo(root, runs)


# Photocurrent

def test_photocurrent_log():
    assert read_photocurrent_log(PHOTOCURRENT_RUNS / "spec" / "photocurrent" / "ss_cold" / "post.log") == {
        "0": (95, 1.0), "0p5": (120, 0.75), "2p5": (128, 0.74), "5": (140, 0.78)}


@pytest.mark.parametrize("name, message", [
    ("photocurrent_no_5ua.log", "bp_q_5ua missing"),
    ("photocurrent_zero.log", "lp_fc_khz_0ua is not positive"),
    ("photocurrent_cut_line.log", "line 5 is not 'name = number'"),
    ("photocurrent.log", "not found"),
])
def test_garbled_photocurrent_log(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_photocurrent_log(BROKEN / name)


def test_photocurrent_runs_need_every_corner(tmp_path):
    folder = tmp_path / "demo.sim.photocurrent"
    shutil.copytree(PHOTOCURRENT_RUNS, folder)
    (folder / "spec" / "photocurrent" / "ff_hot" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="ff_hot/post.log: file not found"):
        read_photocurrent_runs(folder, CORNERS)


def test_photocurrent_table():
    response, _ = read_photocurrent_runs(PHOTOCURRENT_RUNS, CORNERS)
    lines = photocurrent_table(response).splitlines()
    assert lines[0] == ("| Photocurrent (uA) | tt fc (kHz) | tt Q | ss_cold fc (kHz) | ss_cold Q "
                        "| ff_hot fc (kHz) | ff_hot Q |")
    assert lines[2] == "| 0 (dark) | 130.0 | 0.900 | 95.0 | 1.000 | 160.0 | 0.840 |"
    assert lines[5] == "| 5 | 150.0 | 0.760 | 140.0 | 0.780 | 166.5 | 0.740 |"


def test_photocurrent_runs_need_the_extracted_core(tmp_path):
    folder = tmp_path / "demo.sim.photocurrent"
    shutil.copytree(PHOTOCURRENT_RUNS, folder)
    (folder / "netlists" / "tutti_core.spice").write_text("* tutti_core\n")
    with pytest.raises(DatasheetError, match="extracted by Magic"):
        run_source(tmp_path, load_config(CASE, "demo"), folder.name)


# Supply rejection

def test_psrr_at_the_table_frequencies():
    psrr = read_demo_psrr()
    assert 1e6 * psrr_at(psrr["tt"], "ilp", 10e3) == pytest.approx(0.04, rel=1e-9)
    assert 1e6 * psrr_at(psrr["tt"], "ibp", 1e6) == pytest.approx(2.0, rel=1e-9)
    # between 100 kHz and 1 MHz ilp rises as f squared and ibp falls as f to the -0.3
    assert 1e6 * psrr_at(psrr["tt"], "ilp", 150e3) == pytest.approx(0.3 * 1.5 ** 2, rel=1e-6)
    assert 1e6 * psrr_at(psrr["tt"], "ibp", 150e3) == pytest.approx(4.0 * 1.5 ** -0.30103, rel=1e-4)


def test_psrr_worst_over_the_band():
    for corner, (ilp, ibp) in PSRR_WORST.items():
        psrr = read_demo_psrr()[corner]
        assert 1e6 * psrr_worst(psrr, "ilp") == pytest.approx(ilp, rel=1e-9)
        assert 1e6 * psrr_worst(psrr, "ibp") == pytest.approx(ibp, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("psrr_missing_column.dat", "column 'ibp' missing"),
    ("psrr_not_number.dat", "non-numeric field '4.0000000000e-0x6'"),
    ("psrr_truncated.dat", "last line has no newline"),
    ("psrr_short_sweep.dat", "does not cover"),
    ("psrr_zero.dat", "ibp is not positive"),
    ("psrr_header_only.dat", "header only"),
    ("psrr_backwards.dat", "not positive and strictly increasing"),
    ("psrr.dat", "file not found"),
])
def test_garbled_psrr(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_psrr(BROKEN / name)


def test_psrr_rows_agree_with_psrr_dat(tmp_path):
    root, runs = demo_root(tmp_path)
    config = load_config(root, "demo")
    values = read_values(runs / "demo" / "spec" / "values.csv")
    assert check_psrr_rows(config, values, read_demo_psrr(runs)) == {"ilp": ["ilp_supply"], "ibp": ["ibp_supply"]}

    # the ibp row read at ilp's worst
    values["ibp_supply"] = [("tt", 30.0), ("ss_cold", 6.0), ("ff_hot", 3.2)]
    with pytest.raises(DatasheetError, match="ibp_supply at tt: values.csv has 30 uA/V"):
        check_psrr_rows(config, values, read_demo_psrr(runs))

    values["ibp_supply"] = [("tt", 4.0), ("ss_cold", 6.0)]
    with pytest.raises(DatasheetError, match="ibp_supply: values.csv has no value at ff_hot"):
        check_psrr_rows(config, values, read_demo_psrr(runs))


def test_psrr_needs_its_rows():
    config = load_config(CASE, "demo")
    values = read_values(RUNS / "demo" / "spec" / "values.csv")
    with pytest.raises(DatasheetError, match="no row reads psrr.ilp_ua_per_v"):
        check_psrr_rows(config, values, read_demo_psrr())


def test_generated_datasheet_sections(tmp_path):
    text = generate_demo(*demo_root(tmp_path))
    assert "| 0 (dark) | 130.0 | 0.900 | 95.0 | 1.000 | 160.0 | 0.840 |" in text
    assert "`signoff sim signoff/demo.toml photocurrent --corner tt,ss_cold,ff_hot`" in text
    assert "extracted core, schematic bias" in text
    assert "![ilp and ibp current per volt of vdd at tt, ss_cold and ff_hot](datasheet_psrr.png)" in text
    assert "| 150 | 0.675 | 3.54 | 0.338 | 5.31 | 1.35 | 2.83 |" in text
    assert "judged by `ilp_supply` and `ibp_supply`" in text


def test_generated_datasheet_fails_without_psrr_dat(tmp_path):
    root, runs = demo_root(tmp_path)
    (runs / "demo" / "spec" / "psrr" / "ss_cold" / "psrr.dat").unlink()
    with pytest.raises(DatasheetError, match="ss_cold/psrr.dat: psrr.dat: file not found"):
        generate_demo(root, runs)


def test_generated_datasheet_fails_without_photocurrent_runs(tmp_path):
    root, runs = demo_root(tmp_path)
    shutil.rmtree(runs / "demo.sim.photocurrent")
    with pytest.raises(DatasheetError, match="demo.sim.photocurrent/spec/photocurrent/tt/post.log: file not found"):
        generate_demo(root, runs)
