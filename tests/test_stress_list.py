# ----------------------------------------------------------------------------
# test_stress_list.py  terminal-pair stress measurements
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, MODELS, ROOT

import sys
sys.path.insert(0, str(ROOT / "scripts"))
import stress_list  # noqa: E402


def generate(tmp_path, deck_text):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    output = tmp_path / "stress.spice"
    code = stress_list.main([str(deck), "-o", str(output)])
    return code, output


def run_deck(deck_text, output):
    return deck_text.replace(".end\n", f"{MODELS}\n.include {output}\n.end\n")


def test_known_answer(tmp_path, ngspice):
    text = (CASES / "stress_tiny.sp").read_text()
    code, output = generate(tmp_path, text)
    assert code == 0
    code, log, figures = ngspice(run_deck(text, output))
    assert code == 0, log
    assert figures["stress_1v8_v"] == pytest.approx(1.9, abs=0.01)
    assert figures["stress_10v5_v"] == pytest.approx(9.0, abs=0.01)
    assert figures["stress_mim_v"] == pytest.approx(7.8, abs=0.01)
    assert "worst 1v8 pair: xlow.xn na nc" in log


@pytest.mark.parametrize("first, second", [("nc", "nb"), ("nb", "nc")])
def test_worst_in_either_order(tmp_path, ngspice, first, second):
    # the 1.8 V device on nc sees 1.9 V, the one on nb only 0.8 V
    text = (CASES / "stress_tiny.sp").read_text()
    text = text.replace("xlow  na nb nc 0 low_pair\n",
                        f"xone na {first} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                        f"xtwo na {second} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    code, output = generate(tmp_path, text)
    assert code == 0
    code, log, figures = ngspice(run_deck(text, output))
    assert figures["stress_1v8_v"] == pytest.approx(1.9, abs=0.01)
    worst = "xone" if first == "nc" else "xtwo"
    assert f"worst 1v8 pair: {worst} na nc" in log


def test_pairs_of_a_hierarchy():
    text = (CASES / "stress_tiny.sp").read_text().lower()
    subckts, top = {}, []
    stress_list.parse(stress_list.logical_lines(text, "case"), subckts, top, ".")
    devices = list(stress_list.flatten(subckts, top))
    assert ("xlow.xn", "sky130_fd_pr__nfet_01v8_lvt", ["na", "nb", "nc", "0"]) in devices
    pairs = stress_list.stress_pairs(devices)
    assert [pair for pair, _ in pairs["1v8"]] == [
        ("0", "na"), ("0", "nb"), ("0", "nc"), ("na", "nb"), ("na", "nc"), ("nb", "nc")]
    assert [pair for pair, _ in pairs["10v5"]] == [("0", "na"), ("0", "nh"), ("na", "nh")]


def test_missing_node_fails(tmp_path, ngspice):
    # the run deck lacks node nc, so its pairs cannot be measured
    text = (CASES / "stress_tiny.sp").read_text()
    code, output = generate(tmp_path, text)
    broken = text.replace("vc nc 0 pwl(0 0 1n -0.7 2n -0.7)\n", "")
    broken = broken.replace("xlow  na nb nc 0 low_pair\n", "xlow  na nb nb 0 low_pair\n")
    code, log, figures = ngspice(run_deck(broken, output))
    assert "stress_1v8_v" not in figures
    assert figures["stress_missing_pairs"] > 0


def test_missing_file_fails(tmp_path):
    assert stress_list.main([str(tmp_path / "none.sp"), "-o", str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("garble", [
    ".subckt open_block a b\nxn a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    "xq na nb nothing_like_this\n",
    "xr na nb 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    "xs na nb sky130_fd_pr__res_xhigh_po w=1 l=1\n",
    "+ dangling continuation\n",
])
def test_garbled_netlist_fails(tmp_path, garble):
    text = "garbled\n" + garble + "xh na 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5\n.end\n"
    if garble.startswith("+"):
        text = "garbled\n* comment\n" + garble + ".end\n"
    code, output = generate(tmp_path, text)
    assert code == 1
    assert not output.exists()


def test_worst_of_each_block(tmp_path, ngspice):
    text = (CASES / "stress_tiny.sp").read_text()
    code, output = generate(tmp_path, text)
    code, log, figures = ngspice(run_deck(text, output))
    assert figures["stress_1v8_xlow_v"] == pytest.approx(1.9, abs=0.01)
    assert figures["stress_10v5_xhigh_v"] == pytest.approx(9.0, abs=0.01)
    assert figures["stress_mim_xcap_v"] == pytest.approx(7.8, abs=0.01)
    assert "over mim limit: xcap na nh" in log
    assert "over 1v8 limit" not in log


# ------------------------------------------------------------ class option ---

def generate_classes(tmp_path, deck_text, classes):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    output = tmp_path / "stress.spice"
    code = stress_list.main([str(deck), "-o", str(output), "--classes", classes])
    return code, output


def without_thick_oxide(text):
    return text.replace("xhigh nh na 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5\n", "")


def test_no_thick_oxide_refused_by_default(tmp_path):
    code, output = generate(tmp_path, without_thick_oxide((CASES / "stress_tiny.sp").read_text()))
    assert code == 1
    assert not output.exists()


def test_classes_of_a_deck_without_thick_oxide(tmp_path, ngspice):
    text = without_thick_oxide((CASES / "stress_tiny.sp").read_text())
    code, output = generate_classes(tmp_path, text, "1v8,mim")
    assert code == 0
    code, log, figures = ngspice(run_deck(text, output))
    assert code == 0, log
    assert figures["stress_1v8_v"] == pytest.approx(1.9, abs=0.01)
    assert figures["stress_mim_v"] == pytest.approx(7.8, abs=0.01)
    assert figures["stress_1v8_xlow_v"] == pytest.approx(1.9, abs=0.01)
    assert not [name for name in figures if name.startswith("stress_10v5")]


@pytest.mark.parametrize("classes", ["1v8", "mim,1v8"])
def test_only_the_named_classes(tmp_path, ngspice, classes):
    text = (CASES / "stress_tiny.sp").read_text()
    code, output = generate_classes(tmp_path, text, classes)
    assert code == 0
    # nh is a node of the g5v0d10v5 switch and of the MIM only
    assert (".save v(nh)" in output.read_text()) == ("mim" in classes)
    code, log, figures = ngspice(run_deck(text, output))
    assert figures["stress_1v8_v"] == pytest.approx(1.9, abs=0.01)
    assert "stress_10v5_v" not in figures
    assert ("stress_mim_v" in figures) == ("mim" in classes)


def test_named_class_without_a_device_fails(tmp_path):
    text = without_thick_oxide((CASES / "stress_tiny.sp").read_text())
    code, output = generate_classes(tmp_path, text, "1v8,10v5")
    assert code == 1
    assert not output.exists()


@pytest.mark.parametrize("classes", ["1v9", "", "1v8,,mim", "1V8 mim"])
def test_unknown_class_fails(tmp_path, classes):
    with pytest.raises(SystemExit) as stop:
        generate_classes(tmp_path, (CASES / "stress_tiny.sp").read_text(), classes)
    assert stop.value.code != 0
    assert not (tmp_path / "stress.spice").exists()


# --------------------------------------------------------------- late window ---

def late_case():
    # vc returns from -0.7 V to 0 V at 1.5 ns, so after 1.8 ns the largest
    # 1.8 V pair is va against ground and vc, 1.2 V, not the early 1.9 V
    text = (CASES / "stress_tiny.sp").read_text()
    return text.replace("vc nc 0 pwl(0 0 1n -0.7 2n -0.7)", "vc nc 0 pwl(0 0 1n -0.7 1.4n -0.7 1.5n 0 2n 0)")


def test_late_window_beside_the_whole_run(tmp_path, ngspice):
    text = late_case()
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    whole, late = tmp_path / "whole.spice", tmp_path / "late.spice"
    assert stress_list.main([str(deck), "-o", str(whole)]) == 0
    assert stress_list.main([str(deck), "-o", str(late), "--from", "1.8e-9", "--name", "held"]) == 0
    code, log, figures = ngspice(text.replace(".end\n", f"{MODELS}\n.include {whole}\n.include {late}\n.end\n"))
    assert code == 0, log
    assert figures["stress_1v8_v"] == pytest.approx(1.9, abs=0.01)
    assert figures["held_1v8_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["held_10v5_v"] == pytest.approx(9.0, abs=0.01)


def test_window_past_the_end_fails(tmp_path, ngspice):
    text = late_case()
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    late = tmp_path / "late.spice"
    assert stress_list.main([str(deck), "-o", str(late), "--from", "5e-9", "--name", "held"]) == 0
    code, log, figures = ngspice(run_deck(text, late))
    assert "held_1v8_v" not in figures
    assert figures["held_missing_pairs"] >= 1


@pytest.mark.parametrize("arguments", [["--name", "Held-1"], ["--from", "-1e-9"]])
def test_bad_window_arguments_fail(tmp_path, arguments):
    deck = tmp_path / "deck.sp"
    deck.write_text(late_case())
    with pytest.raises(SystemExit):
        stress_list.main([str(deck), "-o", str(tmp_path / "late.spice")] + arguments)
