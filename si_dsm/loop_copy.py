"""Bench copies of the integrators with their amplifier loops opened by zero-volt probes."""

import argparse
import re
import sys
from pathlib import Path

# Each probe splits a net in two. The listed devices move to the new net, and the probe's
# positive terminal goes on the driven side of the loop, which is the new net for the sampling
# switches (driven by the GGA output) and the old one for the CMFB gates (driven through the
# level-shifter switches).
PROBES = (
    ("vprobe_gga_p", "gga_out_p", "gga_switch_p", ("XMWAP", "XMWBP"), True),
    ("vprobe_gga_n", "gga_out_n", "gga_switch_n", ("XMWAN", "XMWBN"), True),
    ("vprobe_cmfb", "cmfb_gate", "cmfb_sense", ("XMKA", "XMKPA", "XMKB", "XMKPB"), False),
)

SUFFIX = "_loops"
BEGIN = "* BEGIN BENCH COPY {name}"
END = "* END BENCH COPY {name}"


class CopyError(Exception):
    pass


def read_subckt(path):
    path = Path(path)
    if not path.is_file():
        raise CopyError(f"no netlist {path}")
    lines = path.read_text().splitlines()
    start = [i for i, line in enumerate(lines) if re.match(r"^\*?\*?\.subckt\s", line)]
    end = [i for i, line in enumerate(lines) if re.match(r"^\*?\*?\.ends\b", line)]
    if len(start) != 1 or len(end) != 1 or end[0] < start[0]:
        raise CopyError(f"{path} does not hold exactly one subcircuit")
    header = lines[start[0]].lstrip("*").split()
    if len(header) < 3:
        raise CopyError(f"{path} has a subcircuit line with no ports")
    body = [line for line in lines[start[0] + 1:end[0]] if line.strip() and not line.startswith("*")]
    return header[1], header[2:], body


def open_loops(body):
    """Move the listed devices of every probe to its new net, and add the probes."""
    devices = {}
    for i, line in enumerate(body):
        if not line.startswith("+"):
            devices.setdefault(line.split()[0], i)
    body = list(body)
    probes = []
    for probe, net, new_net, names, new_net_driven in PROBES:
        for name in names:
            if name not in devices:
                raise CopyError(f"device {name} is missing, so {probe} cannot be placed")
            fields = body[devices[name]].split()
            # MOSFET lines carry drain, gate, source and body before the model name.
            nodes = fields[1:5]
            if net not in nodes:
                raise CopyError(f"device {name} is not on net {net}")
            fields[1:5] = [new_net if node == net else node for node in nodes]
            body[devices[name]] = " ".join(fields)
        positive, negative = (new_net, net) if new_net_driven else (net, new_net)
        probes.append(f"{probe} {positive} {negative} dc 0 ac 0")
    return body + probes


def bench_copy(netlist):
    name, ports, body = read_subckt(netlist)
    copy = name + SUFFIX
    lines = [BEGIN.format(name=copy), f".subckt {copy} {' '.join(ports)}"]
    lines += open_loops(body)
    lines += [f".ends {copy}", END.format(name=copy)]
    return copy, lines


def replace_block(deck_lines, copy, block):
    begin = BEGIN.format(name=copy)
    end = END.format(name=copy)
    if deck_lines.count(begin) != 1 or deck_lines.count(end) != 1:
        raise CopyError(f"the deck needs one '{begin}' line and one '{end}' line")
    first = deck_lines.index(begin)
    last = deck_lines.index(end)
    if last < first:
        raise CopyError(f"the deck's copy of {copy} ends before it begins")
    return deck_lines[:first] + block + deck_lines[last + 1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="xschem netlists of the integrators")
    parser.add_argument("--deck", required=True, help="bench deck that holds the copies")
    parser.add_argument("--check", action="store_true", help="exit 1 if the deck's copies are stale")
    args = parser.parse_args(argv)
    try:
        deck = Path(args.deck)
        old = deck.read_text().splitlines()
        new = old
        for netlist in args.netlists:
            copy, block = bench_copy(netlist)
            new = replace_block(new, copy, block)
    except (CopyError, OSError) as error:
        print(f"loop_copy: {error}", file=sys.stderr)
        return 1
    if args.check:
        if new != old:
            print(f"loop_copy: the copies in {deck} differ from the netlists", file=sys.stderr)
            return 1
        return 0
    if new != old:
        deck.write_text("\n".join(new) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
