"""Datasheet figure script against example inputs."""
import importlib.util
import json
import pathlib
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "doc" / "figures" / "plot_figures.py"

specification = importlib.util.spec_from_file_location("plot_figures", SCRIPT)
plot_figures = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_figures)


def codes_line(codes):
    return "codes: " + " ".join(f"{s}:{code}" for s, code in zip(plot_figures.VALUES, codes))


def write_run(folder, lines=None):
    """A signoff run folder whose dotproduct logs give min(s, 15) at every corner."""
    for corner in plot_figures.CORNERS:
        log = folder / "spec" / "dotproduct" / corner / "post.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        line = (lines or {}).get(corner, codes_line([min(s, 15) for s in plot_figures.VALUES]))
        log.write_text(f"measure dotproduct: reading {log.parent}\n{line}\ncode_error_max = 0\n")
    return folder


def run_script(tmp_path, *options):
    return plot_figures.main(["--out", str(tmp_path / "figures"), *options])


def changed_case(tmp_path, name, change):
    record = json.loads((CASES / name).read_text())
    change(record)
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return path


# Example inputs

def test_example_inputs_give_small_pngs(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    result = run_script(tmp_path, "--run", str(run), "--model", str(CASES / "model_example.json"),
                        "--report", str(CASES / "model_report_example.json"))
    assert result == 0
    for name in plot_figures.FIGURES:
        png = tmp_path / "figures" / f"{name}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 10_000 < png.stat().st_size < 200 * 1024
    assert "plot_figures: done" in capsys.readouterr().out


def test_codes_line_read_in_order(tmp_path):
    codes = [max(-16, min(s + 1, 15)) for s in plot_figures.VALUES]
    run = write_run(tmp_path, {"tt": codes_line(codes)})
    assert plot_figures.read_codes(run / "spec" / "dotproduct" / "tt" / "post.log") == codes


def test_oversized_png_fails_and_is_removed(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plot_figures, "MAX_PNG_BYTES", 1000)
    run = write_run(tmp_path / "run")
    assert run_script(tmp_path, "--run", str(run), "--only", "code_vs_s") == 1
    assert "above the limit of 1000 bytes" in capsys.readouterr().err
    assert not (tmp_path / "figures" / "code_vs_s.png").exists()


# Missing inputs

def test_missing_model_file_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    assert run_script(tmp_path, "--run", str(run), "--only", "bitline_vs_s") == 1
    error = capsys.readouterr().err
    assert "model.json is missing" in error
    assert not (tmp_path / "figures" / "bitline_vs_s.png").exists()


def test_missing_corner_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "dotproduct" / "fs")
    assert run_script(tmp_path, "--run", str(run), "--only", "code_vs_s") == 1
    assert "fs/post.log is missing" in capsys.readouterr().err
    assert not (tmp_path / "figures" / "code_vs_s.png").exists()


def test_missing_report_fails(tmp_path, capsys):
    assert run_script(tmp_path, "--report", str(tmp_path / "report.json"), "--only", "code_error_histogram") == 1
    assert "report.json is missing" in capsys.readouterr().err


# Garbled inputs

@pytest.mark.parametrize("line, message", [
    ("codes: -16:-16 -15:x", "not s:code"),
    (codes_line(range(-16, 17))[:-6], "must cover s = -16 to 16"),
    (codes_line([0] * 33).replace("16:0", "16:20"), "outside -16 to 15"),
    (codes_line([0] * 33).replace("-15:0", "-16:0"), "appears twice"),
    ("code_error_max = 0", "expected one 'codes:' line, found 0"),
])
def test_garbled_codes_line_fails(tmp_path, line, message):
    run = write_run(tmp_path, {"ss": line})
    with pytest.raises(plot_figures.PlotError, match=message):
        plot_figures.read_codes(run / "spec" / "dotproduct" / "ss" / "post.log")


def test_truncated_model_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text((CASES / "model_example.json").read_text()[:300])
    with pytest.raises(plot_figures.PlotError, match="not valid JSON"):
        plot_figures.read_model(path)


@pytest.mark.parametrize("change, message", [
    (lambda record: record["model_mv"].pop(), "model_mv must be a list of 33"),
    (lambda record: record["transistor_mv"].__setitem__(4, None), r"transistor_mv\[4\] is None"),
    (lambda record: record.pop("lsb_mv"), "no 'lsb_mv'"),
    (lambda record: record.__setitem__("s", list(range(16, -17, -1))), "s must be the integers"),
])
def test_garbled_model_fails(tmp_path, change, message):
    path = changed_case(tmp_path, "model_example.json", change)
    with pytest.raises(plot_figures.PlotError, match=message):
        plot_figures.read_model(path)


@pytest.mark.parametrize("change, message", [
    (lambda record: record["corners"]["tt"]["histogram"].clear(), "histogram of corner tt is empty"),
    (lambda record: record["corners"]["ss"]["histogram"].update({"-5": 0, "-4": 0, "-3": 0, "-2": 0, "-1": 0,
                                                                 "0": 0}), "holds no patterns"),
    (lambda record: record["corners"]["ff"]["histogram"].update({"one": 3}), "'one' of corner ff"),
    (lambda record: record["corners"]["fs"].pop("sign_error_rate"), "no 'sign_error_rate'"),
    (lambda record: record.__setitem__("corners", {}), "at least one corner"),
])
def test_garbled_report_fails(tmp_path, change, message):
    path = changed_case(tmp_path, "model_report_example.json", change)
    with pytest.raises(plot_figures.PlotError, match=message):
        plot_figures.read_report(path)
