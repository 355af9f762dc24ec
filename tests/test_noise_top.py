# ------------------------------------------------------------------------------------------
# test_noise_top.py: noise ranking on synthetic summaries
# ------------------------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import noise_top  # noqa: E402


def write(tmp_path, lines, name="contrib.txt"):
    p = tmp_path / name
    p.write_text("\n".join(lines) + "\n")
    return str(tmp_path)


def summary(rf=(3e-8, 4e-8), m1=5e-8, r=1e-9):
    """Output densities (V/rtHz); the input/output ratio is 1e-6 (a 1 Mohm transimpedance)."""
    lines = ["frequency = 1.5e7", "inoise_spectrum = 1.0e-13", "onoise_spectrum = 1.0e-7"]
    for i, v in enumerate(rf, 1):
        lines += [f"onoise_n.x1.xrf.xmr{i}.nsg13_hv_nmos = {v}",
                  f"onoise_n.x1.xrf.xmr{i}.nsg13_hv_nmos_idid = {v}",
                  f"onoise_n.x1.xrf.xmr{i}.nsg13_hv_nmos_flicker = 0"]
    lines += [f"onoise_n.x1.xcs.xm1.nsg13_lv_nmos = {m1}",
              f"onoise_n.x1.xcs.xm1.nsg13_lv_nmos_idid = {m1}",
              f"onoise_r.x1.xbias.xrf1.r1 = {r}",
              f"onoise_r.x1.xbias.xrf1.r1_thermal = {r}",
              "onoise_n.x1.xbias.xrf1.nr1_body 1/f noise = 0"]
    return lines


def test_known_answer(tmp_path):
    total, groups, devs = noise_top.measure(write(tmp_path, summary()))
    assert total == pytest.approx(1e-13)
    # RF chain: sqrt(30^2 + 40^2) = 50 fA, summed in power, not in amplitude (70) or by max (40)
    assert groups[0][0] == "x1.xrf" and groups[0][1] == pytest.approx(50e-15, rel=1e-9)
    # a part (idid) is not counted again: the input device stays at 50 fA, not 70.7
    assert dict(groups)["x1.xcs.xm1"] == pytest.approx(50e-15, rel=1e-9)
    assert devs[0][1] == pytest.approx(50e-15, rel=1e-9)
    assert devs[1][0].startswith("x1.xrf.xmr2") and devs[1][1] == pytest.approx(40e-15)


def test_order_both_ways(tmp_path):
    _, g1, _ = noise_top.measure(write(tmp_path, summary(rf=(1e-8, 1e-8), m1=9e-8)))
    assert g1[0][0] == "x1.xcs.xm1"
    _, g2, _ = noise_top.measure(write(tmp_path, summary(rf=(9e-8, 9e-8), m1=1e-8)))
    assert g2[0][0] == "x1.xrf" and g2[1][0] == "x1.xcs.xm1"


@pytest.mark.parametrize("rf,first,second", [((3e-8, 6e-8), "xmr2", "xmr1"),
                                             ((6e-8, 3e-8), "xmr1", "xmr2")])
def test_device_order_both_ways(tmp_path, rf, first, second):
    _, _, devs = noise_top.measure(write(tmp_path, summary(rf=rf, m1=1e-8)))
    assert devs[0][0] == f"x1.xrf.{first}.nsg13_hv_nmos"
    assert devs[1][0] == f"x1.xrf.{second}.nsg13_hv_nmos"
    assert devs[0][1] == pytest.approx(60e-15) and devs[1][1] == pytest.approx(30e-15)


def test_input_referral_follows_the_ratio(tmp_path):
    # inoise twice as large: every input-referred figure doubles (inverted ratio: 1e12 off)
    lines = summary()
    lines[1] = "inoise_spectrum = 2.0e-13"
    total, groups, devs = noise_top.measure(write(tmp_path, lines))
    assert total == pytest.approx(2e-13)
    assert groups[0][1] == pytest.approx(100e-15) and devs[0][1] == pytest.approx(100e-15)


def test_rf_chain_inside_the_core_is_one_block(tmp_path):
    # the channel places RF inside the core: x1.xcore.xrf.xmr<k> falls under x1.xcore.xrf
    lines = [ln.replace("x1.xrf.", "x1.xcore.xrf.").replace("x1.xcs.", "x1.xcore.xcs.")
             for ln in summary(m1=4.5e-8)]
    _, groups, _ = noise_top.measure(write(tmp_path, lines))
    assert groups[0][0] == "x1.xcore.xrf" and groups[0][1] == pytest.approx(50e-15)
    assert groups[1][0] == "x1.xcore.xcs.xm1" and groups[1][1] == pytest.approx(45e-15)


def test_main_prints(tmp_path, capsys):
    assert noise_top.main(["--dir", write(tmp_path, summary())]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "top_total_fa = 100"
    assert all("=" not in line for line in out[1:]) and len(out) == 7


def test_missing_file(tmp_path, capsys):
    assert noise_top.main(["--dir", str(tmp_path)]) == 1
    assert "missing input file" in capsys.readouterr().err


def test_empty_file(tmp_path, capsys):
    assert noise_top.main(["--dir", write(tmp_path, [""])]) == 1
    assert "empty input file" in capsys.readouterr().err


def test_garbled_line(tmp_path, capsys):
    lines = summary()
    lines[4] = "onoise_n.x1.xrf.xmr1 = 3e-8x"
    assert noise_top.main(["--dir", write(tmp_path, lines)]) == 1
    assert "garbled value" in capsys.readouterr().err


def test_no_totals(tmp_path, capsys):
    lines = [ln for ln in summary() if not ln.startswith("inoise_spectrum")]
    assert noise_top.main(["--dir", write(tmp_path, lines)]) == 1
    assert "no inoise_spectrum" in capsys.readouterr().err


@pytest.mark.parametrize("line,msg", [
    ("onoise_n.x1.xrf.xmr1 3e-8", "not `name = value`"),
    ("onoise_n.x1.xrf.xmr1 = -3e-8", "is not a noise density"),
    ("onoise_n.x1.xrf.xmr1 = nan", "is not a noise density"),
])
def test_bad_lines(tmp_path, capsys, line, msg):
    lines = summary()
    lines[4] = line
    assert noise_top.main(["--dir", write(tmp_path, lines)]) == 1
    assert msg in capsys.readouterr().err


def test_zero_output_total(tmp_path, capsys):
    lines = summary()
    lines[2] = "onoise_spectrum = 0"
    assert noise_top.main(["--dir", write(tmp_path, lines)]) == 1
    assert "no onoise_spectrum (or zero)" in capsys.readouterr().err


def test_no_devices(tmp_path, capsys):
    assert noise_top.main(["--dir", write(tmp_path, summary()[:3])]) == 1
    assert "no device contributions" in capsys.readouterr().err
