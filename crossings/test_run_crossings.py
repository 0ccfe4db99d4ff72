from run_crossings import parse_run, trim_code

TAIL = "Not a sign-off. Schematic of tutti_trim, tutti_bias; runs in build/crossings/x/ac/spec"
AC = ["lp_fc_khz", "bp_q", "mp3_pole_mhz"]


def ac_output(summary, *rows):
    return "\n".join([f"ac ff_hot temp=105.0 vdd=1.62: {summary}", *rows, TAIL]) + "\n"


def trim_run(fc):
    figures = {f"fc_code{code}_khz": str(value) for code, value in enumerate(fc)}
    return {"figures": figures, "rows": [], "netlist": "", "error": None}


# Run output

def test_figures_and_verdicts():
    stdout = ac_output(
        "lp_fc_khz=113.71, bp_q=0.59625, mp3_pole_mhz=6.8152",
        "row lp_cutoff, missed on the schematic: 113.714 kHz (at least 115, at most 190) at ff_hot",
        "row bp_q, met on the schematic: 0.7 (at least 0.6, at most 0.85) at ff_hot",
    )
    run = parse_run("ac", AC, 1, stdout, "")
    assert run["error"] is None
    assert run["figures"] == {"lp_fc_khz": "113.71", "bp_q": "0.59625", "mp3_pole_mhz": "6.8152"}
    assert [(name, status) for name, status, _ in run["rows"]] == [("lp_cutoff", "missed"), ("bp_q", "met")]
    assert run["rows"][0][2].startswith("missed on the schematic: 113.714 kHz")
    assert run["netlist"] == "Schematic of tutti_trim, tutti_bias"


def test_post_failure_is_the_error():
    fault = "the post of bench ac exited with 1: post ac: unknown corner 'ss_passives_low'"
    stdout = ac_output(fault, f"row lp_cutoff, not measured: 1 of 1 runs gave no value: {fault}")
    run = parse_run("ac", AC, 1, stdout, "")
    assert run["error"] == fault
    assert run["figures"] == {}
    assert run["rows"][0][1] == "not measured"


def test_missing_and_empty_figures_fail():
    run = parse_run("ac", AC, 0, ac_output("lp_fc_khz=150, bp_q=none"), "")
    assert "missing figure mp3_pole_mhz" in run["error"]
    assert "figure bp_q is none" in run["error"]


def test_unparsed_line_fails():
    stdout = ac_output("lp_fc_khz=150, bp_q=0.7, mp3_pole_mhz=5") + "Traceback (most recent call last):\n"
    run = parse_run("ac", AC, 0, stdout, "")
    assert "unparsed line from signoff sim: Traceback" in run["error"]


def test_crash_and_silence_fail():
    assert "exited with 2" in parse_run("ac", AC, 2, "", "signoff: cannot read")["error"]
    assert "printed no line for the bench" in parse_run("ac", AC, 1, "", "")["error"]
    assert "stderr" in parse_run("ac", AC, 0, ac_output("lp_fc_khz=150, bp_q=0.7, mp3_pole_mhz=5"), "warning")["error"]


def test_exit_status_without_a_miss_fails():
    stdout = ac_output("lp_fc_khz=150, bp_q=0.7, mp3_pole_mhz=5", "row bp_q, met on the schematic: 0.7 at tt")
    assert "exited with 1" in parse_run("ac", AC, 1, stdout, "")["error"]


def test_figures_of_another_bench_fail():
    stdout = "dc ff_hot temp=105.0 vdd=1.62: lp_gain_db=-1.6\n" + TAIL + "\n"
    assert parse_run("ac", AC, 0, stdout, "")["error"]


# Trim code

def test_code_nearest_the_window_middle():
    fc = [90, 97, 104, 112, 120, 128, 137, 146]
    assert trim_code(trim_run(fc), 115, 190)[0] == 7
    assert trim_code(trim_run(list(reversed(fc))), 115, 190)[0] == 0


def test_code_for_a_high_cutoff():
    fc = [165, 176, 187, 199, 210, 222, 235, 248]
    code, text = trim_code(trim_run(fc), 115, 190)
    assert code == 0
    assert text == "code 0 (3'b000), 165 kHz in the trim run"


def test_no_code_inside_the_window():
    code, text = trim_code(trim_run([200 + 10 * code for code in range(8)]), 115, 190)
    assert code is None
    assert "no code lands within 115 to 190 kHz" in text


def test_failed_trim_run_names_no_code():
    run = trim_run([150] * 8) | {"error": "post trim: bias dead"}
    assert trim_code(run, 115, 190) == (None, "none, the trim run failed at this crossing")
