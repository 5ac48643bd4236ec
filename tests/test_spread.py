import pytest

from bulkdrive import spread
from bulkdrive.errors import BulkdriveError

NAME = "imbalance_pct"
LABELS = ["s", "m", "l"]


def write_samples(folder, rows):
    for number, values in rows.items():
        sample = folder / f"tt_27_sample_{number}"
        sample.mkdir(parents=True)
        lines = [f"{NAME} = {value}" for value in values]
        (sample / "run.log").write_text("\n".join(["Circuit: pair", *lines, "ngspice done"]) + "\n")


def test_spread_of_three_sizes(tmp_path):
    # s and m swap places between samples 1 and 2, so a mixed-up column shows.
    write_samples(tmp_path, {1: ["1.0", "5.0", "0.2"], 2: ["3.0", "2.0", "0.4"], 3: ["2.0", "8.0", "0.3"]})

    result = spread.spread(tmp_path, NAME, LABELS)

    assert list(result) == LABELS
    assert result["s"] == pytest.approx((2.0, 1.0, 3))
    assert result["m"] == pytest.approx((5.0, 3.0, 3))
    assert result["l"] == pytest.approx((0.3, 0.1, 3))

    assert spread.main([str(tmp_path), NAME, *LABELS]) == 0


def test_spread_wrong_count_fails(tmp_path):
    write_samples(tmp_path, {1: ["1.0", "5.0", "0.2"], 2: ["3.0", "2.0"]})

    with pytest.raises(BulkdriveError) as error:
        spread.spread(tmp_path, NAME, LABELS)

    assert "tt_27_sample_2" in str(error.value)
    assert spread.main([str(tmp_path), NAME, *LABELS]) == 1


def test_spread_garbled_line_fails(tmp_path):
    write_samples(tmp_path, {1: ["1.0", "5.0", "0.2"], 2: ["3.0", "nan-ish text", "0.4"]})

    with pytest.raises(BulkdriveError) as error:
        spread.spread(tmp_path, NAME, LABELS)

    assert "nan-ish text" in str(error.value)


def test_spread_no_samples_fails(tmp_path):
    with pytest.raises(BulkdriveError):
        spread.spread(tmp_path, NAME, LABELS)

    with pytest.raises(BulkdriveError):
        spread.spread(tmp_path / "not_written", NAME, LABELS)


def test_spread_single_sample_fails(tmp_path):
    write_samples(tmp_path, {1: ["1.0", "5.0", "0.2"]})

    with pytest.raises(BulkdriveError):
        spread.spread(tmp_path, NAME, LABELS)


def test_spread_sample_without_log_fails(tmp_path):
    write_samples(tmp_path, {1: ["1.0", "5.0", "0.2"], 2: ["3.0", "2.0", "0.4"], 3: ["2.0", "8.0", "0.3"]})
    (tmp_path / "tt_27_sample_2" / "run.log").unlink()

    with pytest.raises(BulkdriveError) as error:
        spread.spread(tmp_path, NAME, LABELS)

    assert "tt_27_sample_2" in str(error.value)


def test_sample_order_is_numeric(tmp_path):
    write_samples(tmp_path, {10: ["1"], 2: ["2"], 1: ["3"]})

    logs = spread.sample_logs(tmp_path)

    assert [path.parent.name for path in logs] == ["tt_27_sample_1", "tt_27_sample_2", "tt_27_sample_10"]


def test_spread_mixed_corners_fails(tmp_path):
    write_samples(tmp_path, {1: ["1.0", "5.0", "0.2"], 2: ["3.0", "2.0", "0.4"]})
    stale = tmp_path / "ss_27_sample_1"
    stale.mkdir()
    (stale / "run.log").write_text(f"{NAME} = 1\n{NAME} = 2\n{NAME} = 3\n")

    with pytest.raises(BulkdriveError) as error:
        spread.spread(tmp_path, NAME, LABELS)

    assert "more than one corner" in str(error.value)
