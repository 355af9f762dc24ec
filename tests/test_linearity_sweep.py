# ------------------------------------------------------------------------------------------
# test_linearity_sweep.py: parsing and record of the long linearity sweep
# ------------------------------------------------------------------------------------------
import math
import os
import stat
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "signoff"))

import linearity_sweep as sweep  # noqa: E402

F0 = 15e6
T0 = 1 / F0
ZT = 1e6
AMPS = [20.0, 200.0, 500.0, 1000.0, 2000.0]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
ROWS = {"ip1db_na": "compression", "thd_dbc": "thd_stretch"}
HEADER = "row,where,value,unit,netlist\n"


# --- records ------------------------------------------------------------------------------
def write_run(folder, amps, dev_db, h2=0.01, h3=0.005, order=None):
    """A run folder as the long bench leaves it: 60 periods a step, the first 40 a start-up
    at twice the amplitude, so only an analysis of the last 20 gives the known answer."""
    os.makedirs(folder, exist_ok=True)
    order = order if order is not None else range(len(amps))
    with open(os.path.join(folder, "lin_amps.txt"), "w") as f:
        f.write("# index amplitude_pp_nA\n")
        for k in order:
            f.write(f"{k} {amps[k]:g}\n")
    rng = np.random.default_rng(7)
    for k, (amp, dev) in enumerate(zip(amps, dev_db)):
        steps = T0 / 300 * rng.uniform(0.5, 1.5, 40000)
        t = np.concatenate(([0.0], np.cumsum(steps)))
        t = np.append(t[t < 60 * T0], 60 * T0)
        peak = ZT * 10 ** (dev / 20) * amp * 1e-9 / 2
        w = 2 * np.pi * F0 * t
        v = 1.8 + peak * (np.sin(w) + h2 * np.sin(2 * w + 0.7) + h3 * np.sin(3 * w - 0.4))
        early = t < 40 * T0
        v[early] = 1.8 + 2 * peak * np.sin(w[early])
        with open(os.path.join(folder, f"lin_{k}.dat"), "w") as f:
            for x, y in zip(t, v):
                f.write(f" {x:.10e}  {y:.10e} \n")


def write_values(path, rows):
    with open(path, "w") as f:
        f.write(HEADER + "".join(f"{r}\n" for r in rows))


def result(ip1db, thd, direction=-1):
    return {"zt0_kohm": 1000.0, "ip1db_na": ip1db, "ip1db_dir": direction, "thd_dbc": thd,
            "curve": [(20.0, 0.0, -60.0), (200.0, -0.1, thd)]}


META = {"out": "build/linearity", "start": "2026-01-01 00:00", "end": "2026-01-01 01:00",
        "runs": {}, "reference": "reference note"}


# --- analysis -----------------------------------------------------------------------------
def test_compression_known_answer(tmp_path):
    write_run(tmp_path, AMPS, [0, 0, -0.4, -1.3, -3.0])
    r = sweep.analyse(str(tmp_path))
    assert r["zt0_kohm"] == pytest.approx(1000, rel=0.003)
    # between 500 nA (-0.4 dB) and 1000 nA (-1.3 dB), linear in dB: 500 * 2^(0.6/0.9)
    assert r["ip1db_na"] == pytest.approx(500 * 2 ** (0.6 / 0.9), rel=0.005)
    assert r["ip1db_dir"] == -1
    assert r["thd_dbc"] == pytest.approx(10 * math.log10(0.01 ** 2 + 0.005 ** 2), abs=0.1)
    assert [a for a, _, _ in r["curve"]] == AMPS
    assert [d for _, d, _ in r["curve"]] == pytest.approx([0, 0, -0.4, -1.3, -3.0], abs=0.02)


def test_expansion_before_compression(tmp_path):
    write_run(tmp_path, AMPS, [0, 0.4, 1.6, -2.0, -6.0])
    r = sweep.analyse(str(tmp_path))
    assert r["ip1db_dir"] == 1
    assert r["ip1db_na"] == pytest.approx(200 * 2.5 ** (0.6 / 1.2), rel=0.005)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 2, 0, 3, 1]])
def test_listing_order_does_not_matter(tmp_path, order):
    write_run(tmp_path, AMPS, [0, 0, -0.4, -1.3, -3.0], order=order)
    r = sweep.analyse(str(tmp_path))
    assert r["ip1db_na"] == pytest.approx(500 * 2 ** (0.6 / 0.9), rel=0.005)
    assert r["curve"][0][0] == 20.0


def test_no_move_is_recorded_not_dropped(tmp_path):
    write_run(tmp_path, AMPS, [0, 0, -0.2, -0.5, -0.9])
    r = sweep.analyse(str(tmp_path))
    assert "ip1db_na" not in r
    assert "no 1 dB move up to the largest amplitude 2000 nA" in r["ip1db_error"]
    text = sweep.tabulate({"tt": r}, ["tt"], None, dict(META, runs={"tt": "x"}))
    assert "none up to the largest step" in text and "ran, no 1 dB move" in text


def test_missing_step_record_fails(tmp_path):
    write_run(tmp_path, AMPS, [0, 0, -0.4, -1.3, -3.0])
    os.remove(os.path.join(tmp_path, "lin_3.dat"))
    with pytest.raises(sweep.SweepError, match="lin_3.dat: missing input file"):
        sweep.analyse(str(tmp_path))


def test_garbled_amplitude_list_fails(tmp_path):
    write_run(tmp_path, AMPS, [0, 0, -0.4, -1.3, -3.0])
    with open(os.path.join(tmp_path, "lin_amps.txt"), "a") as f:
        f.write("5 many\n")
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.analyse(str(tmp_path))


def test_no_200_na_step_fails(tmp_path):
    write_run(tmp_path, [20.0, 300.0, 1000.0], [0, -0.2, -2.0])
    with pytest.raises(sweep.SweepError, match="no step at 200 nA pp"):
        sweep.analyse(str(tmp_path))


def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="lin_amps.txt: missing input file"):
        sweep.analyse(str(tmp_path))


# --- sign-off output ----------------------------------------------------------------------
def test_figures_from_sim_output():
    out = ("linearity_long tt: zt0_kohm=1076.5, ip1db_na=1154.8, ip1db_dir=-1, thd_dbc=-40.09\n"
           "linearity_long ss_hot: ip1db_na=820\n"
           "Not a sign-off. Schematic of tia_bias\n")
    assert sweep.figures_from(out, "linearity_long", "tt") == {
        "zt0_kohm": 1076.5, "ip1db_na": 1154.8, "ip1db_dir": -1.0, "thd_dbc": -40.09}
    assert sweep.figures_from(out, "linearity_long", "ff_hot") == {}


def test_signoff_values_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, ["compression,tt,1154.84,nA pp,schematic",
                        "compression,tt sample 3,700,nA pp,schematic",
                        "noise,tt,211.5,fA/rtHz,schematic",
                        "thd_stretch,tt,-40.0827,dBc,schematic",
                        "compression,ss_hot,821.834,nA pp,schematic"])
    values, note = sweep.signoff_values(str(path), ROWS, CORNERS)
    assert values == {"tt": {"ip1db_na": 1154.84, "thd_dbc": -40.0827},
                      "ss_hot": {"ip1db_na": 821.834}}
    assert "written by the sign-off run of" in note
    assert note.endswith("on a core netlist no longer on disk.")


@pytest.mark.parametrize("head, kind",
                         [("* tia_core, extracted by Magic", "the drawn core extracted"),
                          ("* tia_core", "the core's schematic")])
def test_signoff_values_name_the_netlist(tmp_path, head, kind):
    path = tmp_path / "spec" / "values.csv"
    os.makedirs(path.parent)
    os.makedirs(tmp_path / "netlists")
    (tmp_path / "netlists" / "tia_core.spice").write_text(head + "\n")
    write_values(path, ["compression,tt,1154.84,nA pp,schematic"])
    assert sweep.signoff_values(str(path), ROWS, CORNERS)[1].endswith(f"UTC on {kind}.")


def test_signoff_values_absent_is_none(tmp_path):
    values, note = sweep.signoff_values(str(tmp_path / "values.csv"), ROWS, CORNERS)
    assert values is None and note.startswith("There is no sign-off record at")


@pytest.mark.parametrize("text", [HEADER + "compression,tt,lots,nA pp,schematic\n",
                                  HEADER + "compression,tt,nan,nA pp,schematic\n",
                                  "compression,tt,1154.84,nA pp,schematic\n",
                                  ""])
def test_signoff_values_garbled_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(sweep.SweepError, match="garbled"):
        sweep.signoff_values(str(path), ROWS, CORNERS)


def test_configuration_names_the_rows_and_corners():
    reference, rows, corners = sweep.configured()
    assert reference["deck"] == "benches/linearity.sp"
    assert set(rows) >= {"ip1db_na", "thd_dbc"}
    assert corners == CORNERS


# --- record -------------------------------------------------------------------------------
@pytest.mark.parametrize("corners", [["tt", "ss_hot", "ff_cold"], ["ff_cold", "ss_hot", "tt"]])
def test_worst_corners_in_both_orders(corners):
    results = {"tt": result(1150, -40.1), "ss_hot": result(820, -30.8),
               "ff_cold": result(1370, -29.5)}
    text = sweep.tabulate(results, corners, None, META)
    assert "The lowest 1 dB point is 820 nA pp at ss_hot" in text
    assert "the highest THD at 200 nA pp is -29.5 dBc at ff_cold" in text


def test_failed_corner_is_recorded_with_its_message():
    results = {"tt": result(1150, -40.1), "ss_cold": "signoff sim exit 1: timestep too small"}
    meta = dict(META, runs={"tt": "build/linearity/tt/spec/linearity_long/tt"})
    reference = {"tt": {"ip1db_na": 1154.84, "thd_dbc": -40.08}}
    text = sweep.tabulate(results, ["tt", "ss_cold"], reference, meta)
    assert "| ss_cold | none | failed: signoff sim exit 1: timestep too small |" in text
    assert "| first 1 dB move (nA pp) | 1150 | failed |" in text
    assert "| sign-off 9-step ip1db_na (nA pp) | 1155 | no record |" in text
    assert "| 200 | -0.10 | failed |" in text


# --- whole script with a stand-in for signoff ---------------------------------------------
def stand_in(folder, body):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "signoff")
    with open(path, "w") as f:
        f.write("#!/bin/sh\n" + body)
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return folder


def test_every_failing_run_is_recorded_and_fails(tmp_path, monkeypatch):
    bin_dir = stand_in(tmp_path / "bin", 'echo "SIGNOFF ERROR: the kit nokit is unknown" >&2\n'
                                         "exit 2\n")
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    record = tmp_path / "linearity.md"
    rc = sweep.main(["--out", str(tmp_path / "out"), "--record", str(record),
                     "--signoff-values", str(tmp_path / "none.csv"), "--jobs", "2"])
    assert rc == 1
    text = record.read_text()
    for corner in CORNERS:
        assert (f"| {corner} | none | failed: signoff sim exit 2: SIGNOFF ERROR: the kit nokit "
                f"is unknown |") in text
    assert "There is no sign-off record at" in text


def test_missing_signoff_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    corner, rundir, message, started, _ = sweep.run("tt", "build/x.toml", str(tmp_path))
    assert rundir is None and message.startswith("signoff sim did not start: ")
    assert started


def test_run_without_figures_fails(tmp_path, monkeypatch):
    bin_dir = stand_in(tmp_path / "bin", 'echo "Not a sign-off."\nexit 0\n')
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    corner, rundir, message, _, _ = sweep.run("tt", "build/x.toml", str(tmp_path))
    assert rundir is None and message == "signoff sim printed no figures: Not a sign-off."


def test_missing_or_garbled_log_fails(tmp_path):
    assert sweep.judge("tt", str(tmp_path))[1:3] == (
        None, f"no log of a run at {os.path.relpath(tmp_path / 'tt.log', ROOT)}")
    (tmp_path / "tt.log").write_text("linearity_long tt: ip1db_na=800\nexit 0\n")
    corner, rundir, message, _, _ = sweep.judge("tt", str(tmp_path))
    assert rundir is None and message.endswith("tt.log: garbled log")


def good_run(tmp_path, monkeypatch, netlist_head):
    template = tmp_path / "template"
    write_run(str(template), AMPS, [0, 0, -0.4, -1.3, -3.0])
    body = ('while [ $# -gt 0 ]; do case "$1" in --corner) c=$2;; --out) o=$2;; esac; shift; '
            'done\n'
            f'mkdir -p "$o/spec/linearity_long/$c" "$o/netlists"\n'
            f'cp {template}/* "$o/spec/linearity_long/$c"\n'
            f'echo "{netlist_head}" > "$o/netlists/tia_core.spice"\n'
            'echo "linearity_long $c: zt0_kohm=1000, ip1db_na=793.7"\n')
    monkeypatch.setenv("PATH", f"{stand_in(tmp_path / 'bin', body)}:{os.environ['PATH']}")
    values = tmp_path / "signoff" / "spec" / "values.csv"
    os.makedirs(values.parent)
    write_values(values, ["compression,ss_hot,821.834,nA pp,schematic"])
    record = tmp_path / "linearity.md"
    rc = sweep.main(["--out", str(tmp_path / "out"), "--record", str(record),
                     "--signoff-values", str(values)])
    return rc, record.read_text()


def test_whole_script_on_a_good_run(tmp_path, monkeypatch):
    rc, text = good_run(tmp_path, monkeypatch, "* tia_core, extracted by Magic")
    assert rc == 0, text
    expected = f"{500 * 2 ** (0.6 / 0.9):.0f}"
    assert f"| first 1 dB move (nA pp) | " + " | ".join([expected] * 5) + " |" in text
    assert "| sign-off 9-step ip1db_na (nA pp) | no record | no record | 822 |" in text
    assert "written by the sign-off run of" in text


def test_run_on_the_schematic_core_fails(tmp_path, monkeypatch):
    rc, text = good_run(tmp_path, monkeypatch, "* tia_core schematic")
    assert rc == 1
    assert "| tt | none | failed: the run did not simulate the drawn core extracted |" in text


def test_record_only_reads_the_logs_again(tmp_path, monkeypatch):
    rc, first = good_run(tmp_path, monkeypatch, "* tia_core, extracted by Magic")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    record = tmp_path / "again.md"
    assert sweep.main(["--out", str(tmp_path / "out"), "--record", str(record),
                       "--signoff-values", str(tmp_path / "none.csv"), "--record-only"]) == 0
    again = record.read_text()
    assert again.split("## 3")[1] == first.split("## 3")[1]
    assert "(`make linearity`) from the `signoff sim` runs" in first
    assert "with --record-only from the logs of the `signoff sim` runs" in again
    os.remove(tmp_path / "out" / "ss_cold.log")
    assert sweep.main(["--out", str(tmp_path / "out"), "--record", str(record),
                       "--signoff-values", str(tmp_path / "none.csv"), "--record-only"]) == 1
    assert "| ss_cold | none | failed: no log of a run at" in record.read_text()
