import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "xschem" / "si_integrator1.spice"

# Headroom replicas of benches/integrator.sp and the devices of si_integrator1 they stand for
HEADROOM = {
    "source_p": "XMPP", "source_n": "XMPN",
    "grounded_gate_p": "XMGP", "grounded_gate_n": "XMGN",
    "memory_a_p": "XMAP", "memory_a_n": "XMAN", "memory_b_p": "XMBP", "memory_b_n": "XMBN",
    "tail_a": "XMTA", "tail_b": "XMTB", "cmfb_p": "XMNP", "cmfb_n": "XMNN",
    "output_copy_p": "XMCP", "output_copy_n": "XMCN",
    "output_source_p": "XMOP", "output_source_n": "XMON",
    "gga_sink_p": "XMSP", "gga_sink_n": "XMSN", "gga_cascode_p": "XMUP", "gga_cascode_n": "XMUN",
    "shifter_sink_a": "XMLNA", "shifter_sink_b": "XMLNB", "copy_tail": "XMTC",
    "replica_sink": "XMRP", "gate_bias_sink": "XMRG",
    "replica_source": "XMPR", "replica_cascode": "XMGR", "pseudo_load_source": "XMQ",
}

# State-sense replicas of the held pairs, which carry the pair's whole current
SENSE_DECKS = {
    ROOT / "benches" / "model" / "integrator.sp": {"ap": "XMAP", "an": "XMAN", "bp": "XMBP", "bn": "XMBN"},
    ROOT / "benches" / "model_dc.sp": {"bp": "XMBP", "bn": "XMBN"},
    ROOT / "benches" / "top.sp": {"bp": "XMBP", "bn": "XMBN"},
}

# Bench nets of the block's ports in the integrator bench
PORTS = {"head_fb1p": "fbp", "head_fb1n": "fbn", "head_v1p": "outp", "head_v1n": "outn",
         "head_vdd": "vdd", "0": "vss"}


def instances(text):
    """Instance lines, joined with their continuations, by name."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            found[fields[0]] = line
    return found


def geometry(line):
    values = dict(re.findall(r"\b(W|L|nf|mult)=([\d.]+)", line, re.IGNORECASE))
    values = {key.lower(): float(value) for key, value in values.items()}
    fields = line.split()
    return fields[1:5], fields[5], values


@pytest.fixture(scope="module")
def schematic():
    assert NETLIST.is_file(), f"{NETLIST} is not built; run make netlists"
    return instances(NETLIST.read_text())


def test_headroom_replicas_copy_their_devices(schematic):
    replicas = {name[len("xhead_"):]: line
                for name, line in instances((ROOT / "benches" / "integrator.sp").read_text()).items()
                if name.startswith("xhead_")}
    assert sorted(replicas) == sorted(HEADROOM)
    for replica, device in HEADROOM.items():
        nodes, model, size = geometry(replicas[replica])
        device_nodes, device_model, device_size = geometry(schematic[device])
        assert model == device_model, replica
        for key in ("w", "l", "nf"):
            assert size[key] == device_size.get(key, 1.0), (replica, key)
        nets = [PORTS.get(node, node[len("head_"):] if node.startswith("head_") else None)
                for node in nodes]
        assert nets == device_nodes, replica


def test_sense_replicas_copy_the_held_pairs(schematic):
    for deck, pairs in SENSE_DECKS.items():
        found = instances(deck.read_text())
        for suffix, device in pairs.items():
            _, model, size = geometry(found[f"xsense_{suffix}"])
            _, device_model, device_size = geometry(schematic[device])
            assert model == device_model, (deck.name, suffix)
            for key in ("w", "l", "nf", "mult"):
                assert size.get(key, 1.0) == device_size.get(key, 1.0), (deck.name, suffix, key)
