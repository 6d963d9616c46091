# ---------------------------------------------------------------------------
# test_ring_input_copy.py: the bench copy of the ring's tail input
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "spice" / "txpll_ring.spice"
COPY = ROOT / "bench" / "behav" / "txpll_ring_input.spice"
STAGES = 4


def devices(text, subckt):
    """{name: (nodes, model and sizes)} of the X lines inside one .subckt, comments dropped."""
    body = re.search(rf"^\.subckt {subckt}\b.*?$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise ValueError(f"no subckt {subckt}")
    out = {}
    for line in body.group(1).splitlines():
        line = line.split("$")[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        out[words[0]] = (words[1:5], " ".join(words[5:]))
    return out


def mismatches(ring_text, copy_text):
    ring = {**devices(ring_text, "txpll_ring_stage"), **devices(ring_text, "txpll_ring")}
    copy = devices(copy_text, "txpll_ring_input")
    found = []
    for name, (nodes, sizes) in copy.items():
        # each stage's tails (txpll_ring_stage XMT, XML) on vbn, with their drains on vdd here
        base = name[:3] if re.fullmatch(r"XM[TL]\d", name) else name
        if base not in ring:
            found.append(f"{name}: not in txpll_ring")
            continue
        r_nodes, r_sizes = ring[base]
        if sizes != r_sizes:
            found.append(f"{name}: {sizes} against {r_sizes}")
        if base == name and nodes != r_nodes:
            found.append(f"{name}: nodes {nodes} against {r_nodes}")
        if base != name and nodes[1:] != r_nodes[1:]:
            found.append(f"{name}: gate and source {nodes[1:]} against {r_nodes[1:]}")
    for tail in ("XMT", "XML"):
        count = sum(1 for n in copy if re.fullmatch(rf"{tail}\d", n))
        if count != STAGES:
            found.append(f"{tail}: {count} copies for {STAGES} stages")
    return found


def test_copy_matches_the_ring():
    assert mismatches(RING.read_text(), COPY.read_text()) == []


def test_a_resized_device_is_found():
    text = COPY.read_text().replace("XMC  itail rc    rd  vss sky130_fd_pr__nfet_01v8_lvt w=28",
                                    "XMC  itail rc    rd  vss sky130_fd_pr__nfet_01v8_lvt w=24")
    assert text != COPY.read_text()
    assert any(m.startswith("XMC") for m in mismatches(RING.read_text(), text))


def test_a_missing_tail_is_found():
    text = "\n".join(l for l in COPY.read_text().splitlines() if not l.startswith("XML4"))
    assert any(m.startswith("XML") for m in mismatches(RING.read_text(), text))


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        mismatches("* nothing\n", COPY.read_text())
