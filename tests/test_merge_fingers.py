import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

FRINGE = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}

TWO_FINGERS = """\
.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos ad=0.9p pd=5.4u as=0.5p ps=3.2u w=5u l=0.4u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.7p pd=4.4u as=0.2p ps=2.0u w=5u l=0.4u pre_layout=0
C0 d vss 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def parameters(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_fingers_are_summed_with_their_drains_lined_up():
    text, fingers, count = merge_fingers.merge(TWO_FINGERS, FRINGE)
    assert (fingers, count) == (2, 1)
    [device] = devices(text)
    assert device[1:6] == ["d", "g", "s", "vss", "sg13_lv_nmos"]
    values = parameters(device)
    assert values["w"] == "10u" and values["ng"] == "2" and values["l"] == "0.4u"
    # the second finger is flipped, so its source area belongs to the drain
    assert values["ad"] == "1.1p" and values["as"] == "1.2p"
    assert values["pd"] == "7.4u" and values["ps"] == "7.6u"
    assert "C0 d vss 1.5f" in text


def test_missing_fringe_goes_on_both_sides_of_the_gate():
    text, _, _ = merge_fingers.merge(TWO_FINGERS, FRINGE)
    caps = {words[0]: (words[1], words[2], float(words[3]))
            for words in (line.split() for line in text.splitlines() if line.startswith("CFM"))}
    # 2e-16 F a um of width over 10 um, half of it kept by the merged device
    assert caps["CFM0d"][:2] == ("d", "g") and caps["CFM0d"][2] == pytest.approx(1e-15)
    assert caps["CFM0s"][:2] == ("s", "g") and caps["CFM0s"][2] == pytest.approx(1e-15)

    pmos = TWO_FINGERS.replace("sg13_lv_nmos", "sg13_lv_pmos")
    text, _, _ = merge_fingers.merge(pmos, FRINGE)
    assert float(re.search(r"^CFM0d \S+ \S+ (\S+)", text, re.M).group(1)) == pytest.approx(0.5e-15)


def test_a_single_finger_gets_no_fringe_capacitor():
    one = "\n".join(line for line in TWO_FINGERS.splitlines() if not line.startswith("X1"))
    text, _, count = merge_fingers.merge(one, FRINGE)
    assert count == 1 and "CFM" not in text


@pytest.mark.parametrize("broken, message", [
    (TWO_FINGERS.replace(" ad=0.9p", ""), "has no ad"),
    (TWO_FINGERS.replace("l=0.4u pre", "l=0.4u ng=2 pre"), "multi-finger"),
    (TWO_FINGERS.replace("w=5u", "w=five"), "cannot read"),
    (TWO_FINGERS.replace("sg13_lv_nmos", "sg13_lv_nmosx"), "no sg13_lv MOS"),
    (TWO_FINGERS.replace(".ends\n", ""), "exactly one subcircuit"),
    ("+ w=1u\n" + TWO_FINGERS, "continuation"),
])
def test_garbled_netlists_fail(broken, message):
    with pytest.raises(merge_fingers.MergeError, match=message):
        merge_fingers.merge(broken, FRINGE)


CARDS = """\
.model sg13g2_lv_nmos_psp psp103va type = +1
+ cfrdw = 0.0 fnto = 1.0
+ cfrw = '2e-16 / ng'
.model sg13g2_lv_nmos_psp_rf pspnqs103va type = +1
+ cfrw = '((1-rfmode)*7e-16)/ng'
.model sg13g2_lv_pmos_psp psp103va type = -1
+ cfrw = '1e-16 / ng'
"""


def test_fringe_read_from_each_model_card():
    assert merge_fingers.outer_fringe(CARDS) == {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}
    swapped = CARDS.replace("'2e-16 / ng'", "'3e-16 / ng'").replace("'1e-16 / ng'", "'4e-16 / ng'")
    assert merge_fingers.outer_fringe(swapped) == {"sg13_lv_nmos": 3e-16, "sg13_lv_pmos": 4e-16}


def test_fringe_cards_that_cannot_be_read_fail():
    with pytest.raises(merge_fingers.MergeError, match="no model sg13g2_lv_pmos_psp"):
        merge_fingers.outer_fringe(CARDS.split(".model sg13g2_lv_pmos_psp")[0])
    # the rf card's cfrw must not stand in for a missing one
    no_nmos = CARDS.replace("+ cfrw = '2e-16 / ng'\n", "")
    with pytest.raises(merge_fingers.MergeError, match="cannot read cfrw of sg13g2_lv_nmos_psp"):
        merge_fingers.outer_fringe(no_nmos)


DRAIN_CAPACITANCE = """\
drain capacitance
.lib cornerMOSlv.lib mos_tt
vg g 0 dc 0.6
vs s 0 0.2
vd d 0 dc 0.6 ac 1
xdut d g s 0 pair
.include {netlist}
.ac lin 1 2.4e9 2.4e9
.control
run
let c = -imag(i(vd))/(2*pi*2.4e9)
print c
.endc
.end
"""


def drain_capacitance(folder, netlist):
    (folder / "pair.spice").write_text(netlist)
    deck = folder / "deck.sp"
    deck.write_text(DRAIN_CAPACITANCE.format(netlist=folder / "pair.spice"))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                         timeout=120, env={**os.environ, "PDK": "ihp-sg13g2"})
    found = re.search(r"^c = (\S+)", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return float(found.group(1))


def test_merged_device_has_the_capacitance_of_its_fingers(tmp_path):
    if shutil.which("ngspice") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("ngspice and PDK_ROOT with ihp-sg13g2 are needed")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
    fingers = "\n".join(
        f"X{n} {'d g s' if n % 2 == 0 else 's g d'} b sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u "
        f"w=5u l=0.4u pre_layout=0" for n in range(8))
    netlist = f".subckt pair d g s b\n{fingers}\n.ends\n"
    merged, _, _ = merge_fingers.merge(netlist, merge_fingers.kit_fringe())
    unmerged = drain_capacitance(tmp_path, netlist)
    assert unmerged == pytest.approx(drain_capacitance(tmp_path, merged), rel=0.005)

    # without the fringe capacitors the merged device reads about 7 fF low
    bare = "\n".join(line for line in merged.splitlines() if not line.startswith("CFM")) + "\n"
    assert unmerged - drain_capacitance(tmp_path, bare) == pytest.approx(2e-16 * 40 * 7 / 8, rel=0.05)
