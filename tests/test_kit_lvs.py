import pytest

from furb.kit import load
from furb.studies import kit_lvs

NAME = "nmos_w2u_l130n_nf4_r0u5"


@pytest.mark.parametrize("text, outcome", [
    (f"start\n{kit_lvs.MATCH}\nend\n", "match"),
    (f"start\n{kit_lvs.MISMATCH}\nend\n", "mismatch"),
])
def test_verdict(tmp_path, text, outcome):
    (tmp_path / "cell.log").write_text(text)
    assert kit_lvs.verdict(tmp_path / "cell.log") == outcome


@pytest.mark.parametrize("text", ["start\nLVS Total Run time 1 seconds\n", f"{kit_lvs.MATCH}\n{kit_lvs.MISMATCH}\n", ""])
def test_log_without_a_single_verdict_fails(tmp_path, text):
    (tmp_path / "cell.log").write_text(text)
    with pytest.raises(kit_lvs.StudyError, match="no single verdict"):
        kit_lvs.verdict(tmp_path / "cell.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(kit_lvs.StudyError, match="no log"):
        kit_lvs.verdict(tmp_path / "cell.log")


def test_missing_or_garbled_database_fails(tmp_path):
    with pytest.raises(kit_lvs.StudyError, match="no database"):
        kit_lvs.reasons(tmp_path / "cell.lvsdb")
    (tmp_path / "cell.lvsdb").write_text("#%lvsdb-klayout\nnot a database (\n")
    with pytest.raises(kit_lvs.StudyError, match="unreadable"):
        kit_lvs.reasons(tmp_path / "cell.lvsdb")


def test_missing_python_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(kit_lvs.StudyError, match="PYTHON_EXE"):
        kit_lvs.run_deck(NAME, tmp_path / "cell.gds", tmp_path / "cell.cir", tmp_path / "run", load())


def test_unknown_cell_fails(monkeypatch):
    monkeypatch.setattr("sys.argv", ["kit_lvs", "nokit_cell"])
    with pytest.raises(SystemExit) as ended:
        kit_lvs.main()
    assert ended.value.code == 2


# THE KIT'S DECK
def test_deck_matches_the_built_cell(built, tmp_path):
    out, cells = built
    netlist = tmp_path / f"{NAME}.cir"
    netlist.write_text(cells[NAME].lvs_spice())
    assert kit_lvs.run_deck(NAME, out / "gds" / f"{NAME}.gds", netlist, tmp_path / "run", load()) == ("match", [])


def test_deck_names_a_wrong_width(built, tmp_path):
    out, cells = built
    netlist = tmp_path / f"{NAME}.cir"
    netlist.write_text(cells[NAME].lvs_spice().replace(" w=2u ", " w=3u "))
    outcome, found = kit_lvs.run_deck(NAME, out / "gds" / f"{NAME}.gds", netlist, tmp_path / "run", load())
    assert outcome == "mismatch"
    assert "M1 (sg13_lv_nmos) against $1 of the layout: W 2 in the layout, 3 in the schematic" in found, found


def test_deck_names_a_missing_device(built, tmp_path):
    out, cells = built
    netlist = tmp_path / f"{NAME}.cir"
    netlist.write_text(cells[NAME].lvs_spice().replace(".ends", "MM2 D G S B sg13_lv_nmos w=1u l=1u ng=1 m=1\n.ends"))
    outcome, found = kit_lvs.run_deck(NAME, out / "gds" / f"{NAME}.gds", netlist, tmp_path / "run", load())
    assert outcome == "mismatch" and "no layout device for M2 (sg13_lv_nmos)" in found, found
