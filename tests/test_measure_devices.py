import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tech"))

import measure_devices  # noqa: E402
from measure_devices import MeasureError, parse, run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases" / "devices"
GOOD = "id_n = 6.8e-05\nid_p = 2.5e-05\nmobility_ratio = 2.72\n"


def test_parse_reads_three_figures():
    figures = parse(GOOD)
    assert figures == {"id_n": 6.8e-05, "id_p": 2.5e-05, "mobility_ratio": 2.72}


@pytest.mark.parametrize("text, message", [
    ("id_n = 6.8e-05\nmobility_ratio = 2.72\n", "id_p"),
    (GOOD + "id_n = 7e-05\n", "2 values of id_n"),
    (GOOD.replace("2.5e-05", "nan5"), "not a number|wrong sign"),
    (GOOD.replace("2.5e-05", "-2.5e-05").replace("2.72", "-2.72"), "wrong sign"),
    ("", "0 values"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        parse(text)


def test_ratio_just_past_its_agreement_fails():
    parse("id_n = 1.0\nid_p = 1.0\nmobility_ratio = 1.0009\n")
    with pytest.raises(MeasureError, match="does not match"):
        parse("id_n = 1.0\nid_p = 1.0\nmobility_ratio = 1.0011\n")


def test_swapped_currents_fail():
    with pytest.raises(MeasureError, match="does not match"):
        parse("id_n = 2.5e-05\nid_p = 6.8e-05\nmobility_ratio = 2.72\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        run_deck(tmp_path / "none.sp", tmp_path / "run")


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nxn a b c sg13_lv_nothing w=1u\n.control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        run_deck(deck, tmp_path / "run")


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        run_deck(measure_devices.DECK, tmp_path / "run")


def test_ratio_agrees_with_a_second_simulation(tmp_path):
    # Devices twice as wide, with the P current read at its source instead of its
    # drain. The kit's models give 2 um devices 6 % more current per um and a 9 %
    # higher ratio, so the bounds are loose, yet a swapped sense or a factor of 2
    # still falls outside them.
    deck = run_deck(measure_devices.DECK, tmp_path / "deck")
    wide = run_deck(CASES / "mobility_wide.sp", tmp_path / "wide")
    assert wide["id_n"] == pytest.approx(2 * deck["id_n"], rel=0.1)
    assert wide["mobility_ratio"] == pytest.approx(deck["mobility_ratio"], rel=0.15)
    assert deck["mobility_ratio"] > 1


def test_committed_table_matches_the_deck(tmp_path):
    deck = run_deck(measure_devices.DECK, tmp_path / "deck")
    text = (ROOT / "tech" / "devices.toml").read_text()
    assert f"mobility_ratio = {deck['mobility_ratio']:.3f}" in text


# Command line

def test_missing_deck_exits_2(tmp_path, run_main):
    status, out, err = run_main(measure_devices.main, tmp_path / "devices.toml", "--deck", tmp_path / "none.sp",
                                "--run", tmp_path / "run")
    assert (status, out) == (2, "")
    assert err == f"measure_devices: the deck is missing: {tmp_path / 'none.sp'}\n"
    assert not (tmp_path / "devices.toml").exists()


def test_garbled_deck_exits_2(tmp_path, run_main):
    deck = tmp_path / "garbled.sp"
    deck.write_text("* garbled\nxn a b c sg13_lv_nothing w=1u\n.control\nop\nprint v(a)\n.endc\n.end\n")
    status, out, err = run_main(measure_devices.main, tmp_path / "devices.toml", "--deck", deck,
                                "--run", tmp_path / "run")
    assert (status, out) == (2, "")
    assert err.startswith("measure_devices: ") and len(err.splitlines()) == 1, err


def test_failed_ratio_check_exits_1(tmp_path, run_main):
    deck = tmp_path / "swapped.sp"
    deck.write_text("* figures that disagree\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet id_n = 1\nlet id_p = 1\n"
                    "let mobility_ratio = 2\nprint id_n id_p mobility_ratio\n.endc\n.end\n")
    status, out, err = run_main(measure_devices.main, tmp_path / "devices.toml", "--deck", deck,
                                "--run", tmp_path / "run")
    assert (status, out) == (1, "")
    assert err.startswith("measure_devices: the ratio does not match") and len(err.splitlines()) == 1, err


def test_ngspice_runs_single_threaded(tmp_path, monkeypatch):
    seen = {}
    real = measure_devices.characterise.subprocess.run

    def spy(command, **options):
        seen.update(options["env"])
        return real(command, **options)

    monkeypatch.setattr(measure_devices.characterise.subprocess, "run", spy)
    run_deck(measure_devices.DECK, tmp_path / "run")
    assert seen["OMP_NUM_THREADS"] == "1"
