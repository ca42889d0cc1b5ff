"""Top level repeated in the DAC testbench, held to twilog.spice."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def subcircuit(text, name):
    """Cards of one subcircuit, continuation lines joined and comments and blank lines dropped."""
    cards, inside = [], False
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        if not inside:
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"continuation before any card in {name}")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(" ".join(line.split()))
        if line.lower().startswith(".ends"):
            return cards
    raise ValueError(f"no complete subcircuit {name}")


def expected_copy(top):
    """twilog.spice as the DAC testbench must repeat it: renamed, with the DAC's vdda and vss brought out."""
    cards = []
    for card in top:
        words = card.split()
        if words[0] == ".subckt":
            words = words[:1] + ["twilog_dac_pins"] + words[2:] + ["dac_vdda", "dac_vss"]
        elif words[0] == ".ends":
            words = [".ends", "twilog_dac_pins"]
        elif words[0] == "xdac":
            if words[-3:] != ["vdda", "vss", "testdac"]:
                raise ValueError(f"the DAC's last pins are not vdda and vss: {card}")
            words = words[:-3] + ["dac_vdda", "dac_vss", "testdac"]
        cards.append(" ".join(words))
    return cards


def differences(top_text, bench_text):
    want = expected_copy(subcircuit(top_text, "twilog"))
    have = subcircuit(bench_text, "twilog_dac_pins")
    return [f"-{card}" for card in want if card not in have] + [f"+{card}" for card in have if card not in want]


def test_bench_repeats_the_top_level():
    print("dac bench: comparing its top level with twilog.spice")
    found = differences((ROOT / "twilog.spice").read_text(), (ROOT / "benches" / "dac.sp").read_text())
    assert not found, "the DAC testbench's top level differs from twilog.spice:\n" + "\n".join(found)


def test_changed_wire_is_caught():
    top = (ROOT / "twilog.spice").read_text()
    bench = (ROOT / "benches" / "dac.sp").read_text().replace("xcw2 vlog vss", "xcw2 vcm vss")
    found = differences(top, bench)
    print(f"dac bench: a moved wire load gives {found}")
    assert "+xcw2 vcm vss cparasitic c=20f" in found


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError):
        differences((ROOT / "twilog.spice").read_text(), "Twilog test DAC testbench\n.end\n")


def test_cut_subcircuit_fails():
    bench = (ROOT / "benches" / "dac.sp").read_text()
    with pytest.raises(ValueError):
        differences((ROOT / "twilog.spice").read_text(), bench[:bench.index(".ends twilog_dac_pins")])
