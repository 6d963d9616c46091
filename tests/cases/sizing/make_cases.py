# ---------------------------------------------------------------------------
# tests/cases/sizing/make_cases.py: generator of the recorded sweep outputs
# ---------------------------------------------------------------------------
"""Regenerate the recorded sweep outputs and ngspice log in tests/cases/sizing."""

import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2] / "tools"))
import sizing  # noqa: E402

SQLAW = sizing.Device(name="sqlaw_n", polarity="n", instance="XM{i} d g 0 0 sqlaw_n l={l}",
                      op_path="m.xm{i}.m1", cap_vectors=())


def main():
    bad = sizing.Device(name="sqlaw_n", polarity="n", instance=SQLAW.instance,
                        op_path="m.xm{i}.mnothere", cap_vectors=())
    # error.log, the log of a sweep asking for a vector that does not exist
    with tempfile.TemporaryDirectory() as tmp:
        try:
            sizing.sweep_device(bad, f".include {HERE / 'sqlaw.spice'}\n", 1.8, (1.0,),
                                Path(tmp), step=0.05)
        except sizing.SizingError:
            pass
        else:
            raise SystemExit("a sweep of a missing device vector did not fail")
        log = (Path(tmp) / "sqlaw_n_sweep.log").read_text()
        (HERE / "error.log").write_text(log.replace(str(HERE), "tests/cases/sizing"))

    # sqlaw_good.txt, the square-law sweep at VDS 0.9 V and L 1 um
    with tempfile.TemporaryDirectory() as tmp:
        sizing.sweep_device(SQLAW, f".include {HERE / 'sqlaw.spice'}\n", 1.8, (1.0,),
                            Path(tmp), step=0.05)
        text = (Path(tmp) / "sqlaw_n_sweep.txt").read_text()
    head, *rows = text.splitlines()
    (HERE / "sqlaw_good.txt").write_text(text)

    def variant(name, fn, header=head):
        out = [header] + [" ".join(fn(r.split())) for r in rows]
        (HERE / name).write_text("\n".join(out) + "\n")

    # VGS and ID swapped
    variant("sqlaw_swapped.txt", lambda c: [c[1], c[0], c[2], c[3]])
    # ID negated
    variant("sqlaw_sign.txt", lambda c: [c[0], f"{-float(c[1]):.8e}", c[2], c[3]])
    # ID and gm swapped
    variant("sqlaw_gm_id.txt", lambda c: [c[0], c[2], c[1], c[3]])
    # last column cut
    variant("sqlaw_short.txt", lambda c: c[:3])
    # one field overwritten by text
    garbled = text.splitlines()
    garbled[20] = garbled[20].replace("e-0", "e-O", 1)
    (HERE / "sqlaw_garbled.txt").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
