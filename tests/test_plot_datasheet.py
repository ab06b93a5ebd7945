# ==============================================================================
# test_plot_datasheet.py -- figure parsing and sample pick of the plots
# ==============================================================================

import pytest

import plot_datasheet
from plot_datasheet import PlotError, lowest_sample, read_figure


def write_log(folder, *lines):
    path = folder / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------

def test_known_figure_line(tmp_path):
    path = write_log(tmp_path,
                     "d1                  =  6.287690e-10 targ=  2.116500e-08",
                     "se_delay_code1_ps = 628.769",
                     "se_span = 2.55664")
    assert read_figure(path, "se_delay_code1_ps") == pytest.approx(628.769)
    assert read_figure(path, "se_span") == pytest.approx(2.55664)


def test_repeated_figure_takes_last(tmp_path):
    path = write_log(tmp_path, "offset_mv = 3.5", "offset_mv = 3.71622")
    assert read_figure(path, "offset_mv") == pytest.approx(3.71622)


@pytest.mark.parametrize("line", ["se_delay_code1_ps = 6x8.769",
                                  "se_delay_code1_ps = 628.769 ps",
                                  "se_delay_code1_ps =",
                                  "se_delay_code1_ps = nan"])
def test_garbled_figure_line(tmp_path, line):
    path = write_log(tmp_path, "se_delay_code0_ps = 579.763", line)
    with pytest.raises(PlotError, match="se_delay_code1_ps"):
        read_figure(path, "se_delay_code1_ps")


def test_absent_figure(tmp_path):
    path = write_log(tmp_path, "se_delay_code0_ps = 579.763")
    with pytest.raises(PlotError, match="no 'se_delay_code3_ps = ...' line"):
        read_figure(path, "se_delay_code3_ps")


def test_missing_file(tmp_path):
    with pytest.raises(PlotError, match="file is missing"):
        read_figure(tmp_path / "post.log", "read_snm_mv")


# ------------------------------------------------------------------------------
# Worst sample
# ------------------------------------------------------------------------------

def test_lowest_sample_in_both_orders():
    samples = [("sf_hot sample 4", 276.37), ("tt sample 1", 363.75)]
    assert lowest_sample(samples) == ("sf_hot sample 4", 276.37)
    assert lowest_sample(reversed(samples)) == ("sf_hot sample 4", 276.37)


def test_lowest_sample_of_none():
    with pytest.raises(PlotError):
        lowest_sample([])


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_missing_corner_folder(tmp_path):
    for corner in plot_datasheet.CORNERS[:-1]:
        (tmp_path / "spec" / "trim" / corner).mkdir(parents=True)
    with pytest.raises(PlotError, match="fs_cold"):
        plot_datasheet.corner_folders(tmp_path, "trim")


def test_sample_folders_by_corner(tmp_path):
    for name in ("ff_hot_sample_2", "ff_hot_sample_10", "tt_sample_1", "tt"):
        (tmp_path / "spec" / "offset" / name).mkdir(parents=True)
    samples = plot_datasheet.sample_folders(tmp_path, "offset")
    assert list(samples) == ["tt", "ff_hot"]
    assert [number for number, _ in samples["ff_hot"]] == [2, 10]
