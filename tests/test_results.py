import numpy as np
import pytest

from bitrim import results

NOISE_LOG = """
onoise_total = 5.0000000000e-06
onoise_total_n.xlad.x0.nr1 = 7.0000000000e+00
onoise_total_n.xlad.x0.nr1_body thermal noise = 3.0000000000e-06
onoise_total_n.xota.x1.nsg13_lv_nmos = 9.0000000000e+00
onoise_total_n.xota.x1.nsg13_lv_nmos_idid = 4.0000000000e-06
onoise_total_r.xbias.rfloat0 = 0.0000000000e+00
"""


def table(path, rows, columns=9):
    frequencies = np.arange(1, rows + 1) * 31.25e3
    data = np.zeros((rows, columns))
    for start in range(0, columns, 3):
        data[:, start] = frequencies
        data[:, start + 1] = 0.5
        data[:, start + 2] = -0.25
    np.savetxt(path, data)
    return path


# AC TABLE

def test_ac_table_reads_complex_columns(tmp_path):
    frequencies, ladder, output, current = results.ac_table(table(tmp_path / "ac.txt", 4), 4)
    assert frequencies[-1] == pytest.approx(125e3)
    assert ladder[0] == pytest.approx(0.5 - 0.25j)
    assert output[2] == pytest.approx(0.5 - 0.25j)
    assert current[3] == pytest.approx(0.5 - 0.25j)


def test_ac_table_refuses_a_short_or_missing_table(tmp_path):
    with pytest.raises(results.ResultError):
        results.ac_table(table(tmp_path / "ac.txt", 3), 4)
    with pytest.raises(results.ResultError):
        results.ac_table(table(tmp_path / "narrow.txt", 4, columns=6), 4)
    with pytest.raises(results.ResultError):
        results.ac_table(tmp_path / "missing.txt", 4)


def test_ac_table_refuses_garbled_text(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("31250 0.5 x 31250 0.5 0 31250 0 0\n")
    with pytest.raises(results.ResultError):
        results.ac_table(path, 1)


# NOISE

def test_noise_reads_sources_and_skips_device_sums():
    total, sources = results.noise_sources(NOISE_LOG)
    assert total == pytest.approx(5e-6)
    assert set(sources) == {"n.xlad.x0.nr1_body thermal noise", "n.xota.x1.nsg13_lv_nmos_idid",
                            "r.xbias.rfloat0"}
    assert results.rhigh_sources(sources) == {"n.xlad.x0.nr1_body thermal noise"}


def test_noise_sources_must_add_to_the_total():
    with pytest.raises(results.ResultError):
        results.noise_sources(NOISE_LOG.replace("5.0000000000e-06", "1.0000000000e-05", 1))


def test_noise_without_a_total_fails():
    with pytest.raises(results.ResultError):
        results.noise_sources(NOISE_LOG.replace("onoise_total =", "onoise_sum ="))
    with pytest.raises(results.ResultError):
        results.noise_sources(NOISE_LOG + "onoise_total = 5e-06\n")
