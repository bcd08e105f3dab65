from pathlib import Path

import pytest

from si_dsm import loop_copy

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = [ROOT / "build" / "xschem" / f"si_integrator{n}.spice" for n in (1, 2)]
DECK = ROOT / "benches" / "loops.sp"

SMALL = """** sch_path: small.sch
**.subckt small vdd vss a
XMGP gga_out_p vgg fbp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30
XMWAP gap p1b gga_out_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6
+ nf=2
XMWBP gbp p2b gga_out_p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6
XMGN gga_out_n vgg fbn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=30
XMWAN gan p1b gga_out_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6
XMWBN gbn p2b gga_out_n vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6
XMNP fbp cmfb_gate vss vss sky130_fd_pr__nfet_01v8 L=4 W=4
XMKA cmfb_gate p1d la vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XMKPA cmfb_gate p1db la vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
XMKB cmfb_gate p2d lb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XMKPB cmfb_gate p2db lb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
Cw8 gga_out_p vss 5f m=1
**.ends
.end
"""


def write(tmp_path, text):
    path = tmp_path / "small.spice"
    path.write_text(text)
    return path


def test_probes_split_the_loops_on_the_right_side(tmp_path):
    name, lines = loop_copy.bench_copy(write(tmp_path, SMALL))
    assert name == "small_loops"
    assert lines[1] == ".subckt small_loops vdd vss a"
    text = "\n".join(lines)
    # GGA output stays on T_G and the wire load, the switches move to the driven side
    assert "XMGP gga_out_p vgg fbp vdd" in text
    assert "XMWAP gap p1b gga_switch_p vdd" in text
    assert "XMWBN gbn p2b gga_switch_n vdd" in text
    assert "Cw8 gga_out_p vss 5f" in text
    assert "vprobe_gga_p gga_switch_p gga_out_p dc 0 ac 0" in lines
    # the CMFB gates stay on the driven side, the level-shifter switches move
    assert "XMNP fbp cmfb_gate vss vss" in text
    assert "XMKPB cmfb_sense p2db lb vdd" in text
    assert "vprobe_cmfb cmfb_gate cmfb_sense dc 0 ac 0" in lines
    # continuation lines stay with their device
    assert lines[lines.index(next(l for l in lines if l.startswith("XMWAP"))) + 1] == "+ nf=2"
    assert lines[-2] == ".ends small_loops"


def test_missing_device_fails(tmp_path):
    text = SMALL.replace("XMKPB cmfb_gate p2db lb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1\n", "")
    with pytest.raises(loop_copy.CopyError, match="XMKPB"):
        loop_copy.bench_copy(write(tmp_path, text))


def test_device_off_the_net_fails(tmp_path):
    text = SMALL.replace("XMWBP gbp p2b gga_out_p", "XMWBP gbp p2b gga_out_n")
    with pytest.raises(loop_copy.CopyError, match="XMWBP"):
        loop_copy.bench_copy(write(tmp_path, text))


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(loop_copy.CopyError):
        loop_copy.bench_copy(write(tmp_path, SMALL.replace("**.ends", "")))
    with pytest.raises(loop_copy.CopyError):
        loop_copy.bench_copy(tmp_path / "absent.spice")


def test_stale_deck_is_found(tmp_path):
    netlist = write(tmp_path, SMALL)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n* BEGIN BENCH COPY small_loops\n* END BENCH COPY small_loops\n.end\n")
    assert loop_copy.main([str(netlist), "--deck", str(deck), "--check"]) == 1
    assert loop_copy.main([str(netlist), "--deck", str(deck)]) == 0
    assert loop_copy.main([str(netlist), "--deck", str(deck), "--check"]) == 0
    assert "vprobe_cmfb cmfb_gate cmfb_sense dc 0 ac 0" in deck.read_text()


def test_deck_without_markers_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    assert loop_copy.main([str(write(tmp_path, SMALL)), "--deck", str(deck)]) == 1


def test_loops_bench_copies_match_the_schematics():
    for netlist in NETLISTS:
        assert netlist.is_file(), f"{netlist} is not built; run make netlists"
    assert loop_copy.main([str(n) for n in NETLISTS] + ["--deck", str(DECK), "--check"]) == 0
