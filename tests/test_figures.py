import numpy as np
import pytest
from PIL import Image

from conftest import AC_GRID, allpass, write_ac
from kohdelay import figures
from kohdelay.wrdata import MeasureError

TABLE = ".param trim_code = {corner_id == 0 ? 12 : corner_id == 1 ? 17 : corner_id == 2 ? 7 : 1/0}"


def write_run(folder, corner_id, extracted=True, post=None):
    """A run folder as signoff sim leaves it: run.sp, cells.spice and perhaps post.log."""
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(
        f"* run at tt\n.param corner_id={corner_id}\n.include cells.spice\n{TABLE}\n.end\n")
    heading = "* kd_allpass1, extracted by the project\n" if extracted else "* kd_ota\n"
    (folder / "cells.spice").write_text("* The cells of bench x\n" + heading)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def write_density(path, frequency, density):
    path.write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in zip(frequency, density)))
    return path


def test_run_source_reads_corner_code_and_netlist(tmp_path):
    source = figures.run_source(write_run(tmp_path / "spec" / "ac" / "ss_cold", 1))
    assert (source.bench, source.corner, source.code) == ("ac", "ss_cold", 17)
    assert source.section1 == "extracted section 1"

    source = figures.run_source(write_run(tmp_path / "spec" / "ac" / "ff_hot", 2, extracted=False))
    assert (source.corner, source.code, source.section1) == ("ff_hot", 7, "schematic section 1")
    assert figures.describe([figures.run_source(tmp_path / "spec" / "ac" / "ss_cold")]) \
        == "extracted section 1, trim code 17 at ss_cold"


def test_run_source_refuses_a_deck_without_one_table(tmp_path):
    folder = write_run(tmp_path / "tt", 0)
    (folder / "run.sp").write_text("* run\n.param corner_id=0\n.end\n")
    with pytest.raises(MeasureError, match="trim table"):
        figures.run_source(folder)
    with pytest.raises(MeasureError, match="not a signoff run folder"):
        figures.run_source(tmp_path / "missing")


def test_density_reader_and_log_interpolation(tmp_path):
    frequency = 1e6 * 10 ** (np.arange(33) / 20)
    density = 50e-9 * (frequency / 1e6) ** 0.1
    read_f, read_v = figures.read_density(write_density(tmp_path / "n.txt", frequency, density))
    assert np.allclose(read_f, frequency) and np.allclose(read_v, density)
    # a power law is straight on log-log axes, so the point between grid points is exact
    assert figures.density_at(read_f, read_v, 25e6) == pytest.approx(50e-9 * 25**0.1, rel=1e-6)
    with pytest.raises(MeasureError, match="outside"):
        figures.density_at(read_f, read_v, 50e6)


def test_density_reader_refuses_nanovolts(tmp_path):
    frequency = 1e6 * np.arange(1, 10)
    with pytest.raises(MeasureError, match="V/rtHz"):
        figures.read_density(write_density(tmp_path / "n.txt", frequency, 60 + 0 * frequency))
    with pytest.raises(MeasureError, match="rise"):
        figures.read_density(write_density(tmp_path / "m.txt", frequency[::-1],
                                           6e-8 + 0 * frequency))


def test_samples_in_order_and_complete(tmp_path):
    bench = tmp_path / "spec" / "mismatch"
    for number, mean in ((1, 24.9), (2, 25.1), (3, 26.4)):
        window = int(mean <= 26.25)
        write_run(bench / f"ss_cold_sample_{number}", 1,
                  post=f"gd_in_window = {window}\ngd_mean_ns = {mean}\n")
    source, in_window, mean_ns = figures.read_samples(bench)
    assert (source.bench, source.corner, source.code) == ("mismatch", "ss_cold", 17)
    assert list(in_window) == [1, 1, 0] and list(mean_ns) == [24.9, 25.1, 26.4]

    write_run(bench / "ss_cold_sample_5", 1, post="gd_in_window = 1\ngd_mean_ns = 25.0\n")
    with pytest.raises(MeasureError, match="samples 4 are missing"):
        figures.read_samples(bench)


def test_sample_without_its_figure(tmp_path):
    bench = tmp_path / "mismatch"
    write_run(bench / "ss_cold_sample_1", 1, post="gd_in_window = 1\n")
    with pytest.raises(MeasureError, match="0 lines of gd_mean_ns"):
        figures.read_samples(bench)


def test_plots_name_their_command(tmp_path):
    ac = write_run(tmp_path / "ac" / "spec" / "ac" / "tt", 0)
    write_ac(ac / "ac.txt", AC_GRID, allpass(AC_GRID, [(25e6, 0.6)] * 3))
    noise = write_run(tmp_path / "noise" / "spec" / "noise_density" / "tt", 0)
    frequency = 1e6 * 10 ** (np.arange(33) / 20)
    write_density(noise / "noise_density.txt", frequency, 60e-9 + 0 * frequency)
    (noise / "run.log").write_text("vn_25_nv = 6.0000000000e+01\n")
    bench = tmp_path / "mismatch" / "spec" / "mismatch"
    write_run(bench / "ss_cold_sample_1", 1, post="gd_in_window = 1\ngd_mean_ns = 25.0\n")

    for argv in (["delay", tmp_path / "d.png", ac], ["noise", tmp_path / "n.png", noise],
                 ["histogram", tmp_path / "h.png", bench]):
        argv = [str(word) for word in argv]
        figures.main(argv)
        description = Image.open(argv[1]).info["Description"]
        assert description == "Generated by python3 -m kohdelay.figures " + " ".join(argv)


def test_noise_point_must_match_the_sweep(tmp_path):
    noise = write_run(tmp_path / "spec" / "noise_density" / "tt", 0)
    frequency = 1e6 * 10 ** (np.arange(33) / 20)
    write_density(noise / "noise_density.txt", frequency, 60e-9 + 0 * frequency)
    (noise / "run.log").write_text("vn_25_nv = 6.5e+01\n")
    with pytest.raises(MeasureError, match="printed point"):
        figures.main(["noise", str(tmp_path / "n.png"), str(noise)])
