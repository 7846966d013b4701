# ------------------------------------------------------------------------------
# test_datasheet.py: the datasheet's reading of its runs
# ------------------------------------------------------------------------------
from epiq import datasheet

ROWS = [{"name": "rneg", "figure": "rneg.rneg_kohm", "min": 200, "unit": "kohm", "about": "negative resistance"},
        {"name": "startup", "figure": "model.t_start_s", "max": 2.5, "unit": "s", "about": "start-up"},
        {"name": "jitter", "figure": "model.jitter_ns", "max": 5, "unit": "ns", "stretch": True, "about": "jitter"},
        {"name": "iref_mismatch", "figure": "iref.iref_dev_pct", "min": -30, "max": 30, "unit": "%",
         "samples": 30, "about": "mismatch"}]


def test_each_row_is_marked_with_its_view_and_status():
    found = {"rneg": [("tt", 318.4, "schematic"), ("ss_hot", 190.0, "schematic")],
             "startup": [(c, 1.1, "schematic") for c in datasheet.CORNERS],
             "iref_mismatch": [(f"tt sample {i}", 0.5 * i - 7, "configured") for i in range(30)]}
    lines = datasheet.characteristics(ROWS, found).splitlines()
    rneg, startup, jitter, mismatch = lines[2:]
    assert rneg.endswith("| schematic | missed |")
    assert "| 318.4 |" in rneg and "| 190 |" in rneg
    assert startup.endswith("| model | met |")
    assert jitter.endswith("| not measured (stretch) |")
    assert "-7 to 7.5 (30 samples)" in mismatch and mismatch.endswith("| extracted | met |")


def test_printed_figures_skip_other_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: a note\nt_start_s = 1.047\nnot = a number\njitter_ns = 9.8\n")
    assert datasheet.printed(log) == {"t_start_s": 1.047, "jitter_ns": 9.8}


def test_a_missing_sign_off_run_fails(tmp_path, capsys):
    assert datasheet.main(["datasheet", str(tmp_path / "none"), str(tmp_path / "none")]) == 1
    assert "none" in capsys.readouterr().err
