from pathlib import Path

from tinsel_iq.netlist import parse_subcircuits

ROOT = Path(__file__).parent.parent
JOINED = {"cmfbouti": "vtaili", "returnip": "outip", "returnin": "outin",
          "senseip": "outip", "sensein": "outin"}


def test_open_demodulator_matches_the_top_level():
    top = parse_subcircuits([(ROOT / "circuit/tinsel_iq.spice").read_text()])["tinsel_iq"][1]
    opened = parse_subcircuits([(ROOT / "bench/demodulator_open.spice").read_text()])["demodulator"][1]

    rejoined = {tuple(JOINED.get(word, word) for word in words) for words in opened}
    drivers = {tuple(words) for words in top if words[0] in ("xdriverip", "xdriverin")}
    assert len(drivers) == 2
    assert rejoined | drivers == {tuple(words) for words in top}
