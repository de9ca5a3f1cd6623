"""The generator of the measured parameter files for the logic bench, on made-up run folders."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_params_measured as generator  # noqa: E402

BODY = "corner {corner}\nui 1e-10\npulse_b0 0 0.01 0\nmixer_gain 6.7\n"


def run_folder(tmp_path, corner="ff_cold", bench="model", first="# link model parameters at ff_cold, written by "
               "benches/blocks.py in bench model at commit 0123abcd", name="run"):
    folder = tmp_path / name
    path = folder / "spec" / bench / corner / "params.txt"
    path.parent.mkdir(parents=True)
    path.write_text((first + "\n" if first else "") + BODY.format(corner=corner))
    return folder


def test_copy_with_a_header_naming_generator_run_bench_corner_and_commit(tmp_path):
    folder = run_folder(tmp_path)
    assert generator.main([str(folder), "--into", str(tmp_path)]) == 0
    text = (tmp_path / "params_measured_ff_cold.txt").read_text()
    header = text.splitlines()[:3]
    assert "tests/cases/make_params_measured.py" in header[0] and str(folder.resolve()) in header[0]
    assert "bench model at corner ff_cold, commit 0123abcd" in header[1]
    assert text.endswith(BODY.format(corner="ff_cold"))
    # the original file follows whole, its own first line included
    assert "# link model parameters at ff_cold" in text.splitlines()[3]


def test_commit_given_where_the_file_names_none(tmp_path):
    folder = run_folder(tmp_path, corner="tt", first=None)
    with pytest.raises(ValueError):
        generator.measured_file(folder)
    text, corner = generator.measured_file(folder, "126b951")
    assert corner == "tt" and "commit 126b951" in text.splitlines()[1]


def test_commit_given_against_the_file_fails(tmp_path):
    with pytest.raises(ValueError):
        generator.measured_file(run_folder(tmp_path), "fedcba98")
    assert "0123abcd" in generator.measured_file(run_folder(tmp_path, name="again"), "0123abcd")[0]


def test_missing_or_doubled_or_garbled_input_fails(tmp_path):
    assert generator.main([str(tmp_path / "nothing"), "--into", str(tmp_path)]) == 1
    folder = run_folder(tmp_path)
    other = folder / "spec" / "model" / "tt" / "params.txt"
    other.parent.mkdir(parents=True)
    other.write_text(BODY.format(corner="tt"))
    with pytest.raises(ValueError):
        generator.measured_file(folder)
    wrong_corner = run_folder(tmp_path, corner="tt", first="# at commit 1", name="wrong")
    (wrong_corner / "spec" / "model" / "tt" / "params.txt").write_text("# at commit 1\n" + BODY.format(corner="ss"))
    with pytest.raises(ValueError):
        generator.measured_file(wrong_corner)
    no_pulse = run_folder(tmp_path, name="no_pulse")
    (no_pulse / "spec" / "model" / "ff_cold" / "params.txt").write_text("# at commit 1\ncorner ff_cold\nui 1e-10\n")
    with pytest.raises(ValueError):
        generator.measured_file(no_pulse)
