# ------------------------------------------------------------------------------------------
# test_bench_wiring.py: loop benches wire the channel as tia_channel does
# ------------------------------------------------------------------------------------------
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def subckt(path, name):
    """Ports and instance lines (name, nodes, model) of one .subckt in a file."""
    text = open(os.path.join(ROOT, path)).read().lower()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise AssertionError(f"{path}: no .subckt {name}")
    lines = [ln.split() for ln in match.group(2).splitlines()
             if ln.strip() and not ln.lstrip().startswith("*")]
    return match.group(1).split(), {ln[0]: (ln[1:-1], ln[-1]) for ln in lines}


def differences(bench, channel):
    """Every (instance, port index, bench node, channel node) where the two differ."""
    assert set(bench) == set(channel), f"instances differ: {set(bench) ^ set(channel)}"
    out = []
    for name, (nodes, model) in channel.items():
        bench_nodes, bench_model = bench[name]
        assert bench_model == model, f"{name}: {bench_model} against {model}"
        assert len(bench_nodes) == len(nodes), f"{name}: node count differs"
        out += [(name, k, b, c) for k, (b, c) in enumerate(zip(bench_nodes, nodes)) if b != c]
    return out


CHANNEL = subckt("circuits/tia_channel.spice", "tia_channel")[1]


def test_shunt_loop_bench_differs_by_its_probe_alone():
    # the loop follower drives fbs, the probe's driver side; everything else as in the channel
    _, bench = subckt("benches/tia_loop.sp", "tia_channel_lb")
    assert differences(bench, CHANNEL) == [("xsf", 1, "fbs", "fb")]


def test_replica_loop_bench_differs_by_its_probe_alone():
    # the core's OTA output vo is broken from vctrl; everything else as in the channel
    _, bench = subckt("benches/replica_loop.sp", "tia_channel_lr")
    assert differences(bench, CHANNEL) == [("xcore", 4, "vo", "vctrl")]


def test_a_changed_channel_is_seen():
    # a drifted copy, one node renamed in the bias block, must show up as a difference
    _, bench = subckt("benches/tia_loop.sp", "tia_channel_lb")
    drifted = dict(bench)
    nodes, model = drifted["xbias"]
    drifted["xbias"] = ([n if n != "vbn" else "vbn2" for n in nodes], model)
    assert ("xbias", 4, "vbn2", "vbn") in differences(drifted, CHANNEL)


def test_missing_instance_fails():
    _, bench = subckt("benches/tia_loop.sp", "tia_channel_lb")
    partial = {k: v for k, v in bench.items() if k != "xbuf"}
    with pytest.raises(AssertionError):
        differences(partial, CHANNEL)


def top_instances(path):
    """Top-level instance lines of a deck, vss written as 0 there."""
    lines = [ln.split() for ln in open(os.path.join(ROOT, path)).read().lower().splitlines()
             if ln[:1] == "x"]
    return {ln[0]: ([n if n != "0" else "vss" for n in ln[1:-1]], ln[-1]) for ln in lines}


@pytest.mark.parametrize("deck", ["model/line.sp", "model/open.sp", "model/gm.sp",
                                  "model/swing.sp"])
def test_model_block_benches_wire_the_channel(deck):
    # the blocks at top level, with the channel's nets; only sources hold in, fb, xo or vctrl
    assert differences(top_instances(deck), CHANNEL) == []
