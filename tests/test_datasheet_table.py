import pytest

from tinsel_iq.datasheet_table import TableError, document, read_config, read_values, split_where, table

CONFIG = '''include = "signoff/small.limits.toml"

[[spec]]
name = "cpar"
figure = "core.cpar_ff"
max = 300
unit = "fF"
'''
LIMITS = '''kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "gain"
figure = "demod.gain_db"
min = 28
unit = "dB"
'''


def write_config(root):
    (root / "signoff").mkdir()
    (root / "signoff/small.toml").write_text(CONFIG)
    (root / "signoff/small.limits.toml").write_text(LIMITS)
    return root / "signoff/small.toml"


def test_where_fields():
    assert split_where("tt flo=2400000000.0") == ("tt", "2.4 GHz LO")
    assert split_where("tt, 3sigma of 30 samples") == ("tt", "3sigma of 30 samples")
    assert split_where("ss_hot_bcs flo=900000000.0") == ("ss_hot_bcs", "0.9 GHz LO")
    assert split_where("ff_hot") == ("ff_hot", "")


def test_table_of_two_corners_and_two_lo_frequencies(tmp_path):
    corners, rows = read_config(write_config(tmp_path))
    assert corners == ["tt", "ss_hot"]
    assert [row["name"] for row in rows] == ["gain", "cpar"]
    values_file = tmp_path / "values.csv"
    values_file.write_text("row,where,value,unit,netlist\n"
                           "gain,tt flo=900000000.0,34.45,dB,schematic\n"
                           "gain,ss_hot flo=900000000.0,32.75,dB,schematic\n"
                           "gain,tt flo=2400000000.0,33.94,dB,schematic\n"
                           "gain,ss_hot flo=2400000000.0,31.95,dB,schematic\n")
    header, lines = table("small", corners, rows, read_values(values_file), {})
    assert header[4:6] == ["tt", "ss_hot"]
    assert lines[0][:6] == ["gain", "0.9 GHz LO", "at least 28", "dB", "34.45", "32.75"]
    assert lines[1][:6] == ["gain", "2.4 GHz LO", "at least 28", "dB", "33.94", "31.95"]
    assert lines[2][:2] == ["cpar", ""] and lines[2][4:6] == ["not run", "not run"]


def test_mismatch_row_shows_both_bounds(tmp_path):
    corners, rows = read_config(write_config(tmp_path))
    values_file = tmp_path / "values.csv"
    values_file.write_text('row,where,value,unit,netlist\n'
                           'gain,"tt, 3sigma of 30 samples",-0.16,dB,schematic\n'
                           'gain,"tt, 3sigma of 30 samples",0.17,dB,schematic\n')
    _, lines = table("small", corners, rows, read_values(values_file), {})
    assert lines[0][4] == "−0.16 / 0.17"


def test_unknown_corner_fails(tmp_path):
    corners, rows = read_config(write_config(tmp_path))
    values_file = tmp_path / "values.csv"
    values_file.write_text("row,where,value,unit,netlist\ngain,ff_cold,30,dB,schematic\n")
    with pytest.raises(TableError, match="ff_cold"):
        table("small", corners, rows, read_values(values_file), {})


@pytest.mark.parametrize("text", [
    "row,where,value,unit,netlist\ngain,tt,thirty,dB,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n",
    "name,value\ngain,30\n",
    "row,where,value,unit,netlist\n",
])
def test_garbled_values_fail(tmp_path, text):
    values_file = tmp_path / "values.csv"
    values_file.write_text(text)
    with pytest.raises(TableError):
        read_values(values_file)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "nothing" / "values.csv")
    with pytest.raises(TableError):
        document("a run", tmp_path / "build", tmp_path)


def test_printed_figures_of_a_command_log(tmp_path):
    from tinsel_iq.datasheet_table import printed
    log = tmp_path / "command.log"
    log.write_text("model estimate at tt\n  input noise estimate: 1.1 nV/rtHz\nvn_5m_nv = 1.11895\nfc_khz = 34.87\n")
    assert printed(log) == {"vn_5m_nv": 1.11895, "fc_khz": 34.87}
    with pytest.raises(TableError):
        printed(tmp_path / "missing.log")
