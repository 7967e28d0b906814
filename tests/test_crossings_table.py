import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import crossings_table  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(root, crossing, values, statuses):
    folder = os.path.join(root, crossing, "spec")
    os.makedirs(folder)
    with open(os.path.join(folder, "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, value in values:
            handle.write(f"{row},{crossing},{value},MHz/V,schematic\n")
    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write(HEADER)
        for about, status in statuses:
            handle.write(f"| {about} | at least 98 | 97.1 | MHz/V | {crossing} | 97.1 | 97.1 | {status} |\n")


def all_runs(root, missed_at=None):
    for crossing in crossings_table.CROSSINGS:
        status = "missed" if crossing == missed_at else "met on the schematic"
        write_run(root, crossing, [("tuning_gain", 97.1 if crossing == missed_at else 131.25)],
                  [("differential tuning gain", status)])


def test_values_and_misses(tmp_path):
    all_runs(str(tmp_path), missed_at="ff_hot_rworst")
    text = crossings_table.markdown(str(tmp_path))
    assert "| ss_hot_low | tuning_gain | ss_hot_low | 131.2 | MHz/V | schematic |" in text
    assert "| ff_hot_rworst | tuning_gain | ff_hot_rworst | 97.1 |" in text
    assert "- ff_hot_rworst: differential tuning gain" in text
    assert "Every row" not in text


def test_all_met(tmp_path):
    all_runs(str(tmp_path))
    assert crossings_table.markdown(str(tmp_path)).endswith("Every row that was run met its limit at every crossing.\n")


def test_missing_run_fails(tmp_path):
    all_runs(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "fs_typical", "spec", "values.csv"))
    with pytest.raises(crossings_table.TableError):
        crossings_table.markdown(str(tmp_path))


def test_garbled_value_fails(tmp_path):
    all_runs(str(tmp_path))
    with open(os.path.join(str(tmp_path), "sf_typical", "spec", "values.csv"), "a") as handle:
        handle.write("linearity,sf_typical,nan-ish,%,schematic\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.markdown(str(tmp_path))


def test_empty_values_fail(tmp_path):
    all_runs(str(tmp_path))
    with open(os.path.join(str(tmp_path), "ss_hot_low", "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.markdown(str(tmp_path))


def write_sample(root, sample, text):
    folder = os.path.join(root, "tt_mismatch", "spec", "tuning", sample)
    os.makedirs(folder)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(text)


def test_mismatch_samples_are_listed(tmp_path):
    all_runs(str(tmp_path))
    write_sample(str(tmp_path), "tt_sample_1", "gain_mhz_per_v = 133.88\nlinearity_pct = 0.00654802\nsteps = 11\n")
    write_sample(str(tmp_path), "tt_sample_2", "gain_mhz_per_v = 134.26\nlinearity_pct = 0.012459\nsteps = 11\n")
    text = crossings_table.markdown(str(tmp_path))
    assert "| tt_mismatch | tuning.linearity_pct | tt_sample_2 | 0.01246 | | |" in text
    assert "| tt_mismatch | tuning.gain_mhz_per_v | tt_sample_1 | 133.9 | | |" in text


def test_garbled_sample_fails(tmp_path):
    all_runs(str(tmp_path))
    write_sample(str(tmp_path), "tt_sample_1", "gain_mhz_per_v = 133.88\nlinearity_pct: broken\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.markdown(str(tmp_path))
