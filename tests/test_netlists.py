import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt {name} .*?^\.ends", text)
    assert match, f"no .subckt {name}"
    return [line for line in match[0].split("\n")[1:] if line.strip() and not line.startswith("*")]


def test_stability_copy_of_the_top_cell_differs_only_at_the_cut():
    top = subcircuit((ROOT / "spice/dolf.sp").read_text(), "dolf")
    cut = subcircuit((ROOT / "bench/stability.sp").read_text(), "dolf_cut")
    assert len(top) == len(cut)
    differ = [(a, b) for a, b in zip(top, cut) if a != b]
    assert differ == [("xopamp VDD VSS SP SN OUTP OUTN CMC PBIAS NBIAS PCAS NCAS ENB dolf_opamp",
                       "xopamp VDD VSS SP SN DRIVEP DRIVEN CMC PBIAS NBIAS PCAS NCAS ENB dolf_opamp")]


def test_every_mosfet_has_junction_geometry():
    for path in sorted((ROOT / "spice").glob("*.sp")):
        for line in path.read_text().split("\n"):
            if re.match(r"(?i)x\S+ .*sky130_fd_pr__[np]fet", line):
                for key in ("ad=", "as=", "pd=", "ps="):
                    assert key in line.lower(), f"{path.name}: {line.split()[0]} lacks {key}"
