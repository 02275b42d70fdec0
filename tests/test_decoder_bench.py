import os

import pytest

from docfin import decoder_bench, flow_bench
from docfin.decode import decode_table
from docfin.decoder_bench import BenchError, compare, read_words, sweep_words, write_words
from docfin.flow_bench import FlowError, route_violations, slacks
from synthetic import printed

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")
CODES, FLAGS = decode_table()


def write_log(path, words, outputs=None):
    """A bench log as rtl/tb/docfin_digital_tb.sv writes it, with (code, ovr) text per sample."""
    outputs = outputs or {}
    with open(path, "w") as stream:
        for index, word in enumerate(words):
            code, flag = outputs.get(index, (f"{CODES[word]:02x}", str(FLAGS[word])))
            stream.write(f"{index} {word:04x} {code} {flag}\n")


# STIMULUS

def test_sweep_holds_every_word_once_and_moves_every_stage():
    words = sweep_words()
    assert sorted(words) == list(range(1 << 15))
    for mask in (0x003F, 0x01C0, 0x0E00, 0x7000):
        changes = sum((a ^ b) & mask != 0 for a, b in zip(words, words[1:]))
        assert changes > 0.7 * len(words), hex(mask)


def test_model_words_round_trip(tmp_path):
    path = tmp_path / "words.hex"
    write_words(path, [0, 0x7FFF, 0x1234])
    assert read_words(path) == [0, 0x7FFF, 0x1234]


@pytest.mark.parametrize("case, message", [
    ("model_words_garbled.hex", "no 15-bit hex word"),
    ("model_words_too_wide.hex", "no 15-bit hex word"),
    ("model_words_empty.hex", "holds no words"),
    ("model_words_absent.hex", "cannot be read"),
])
def test_model_words_refuses_bad_files(case, message):
    with pytest.raises(BenchError, match=message):
        read_words(os.path.join(CASES, case))


# CHECK

def test_compare_passes_a_log_equal_to_the_reference(tmp_path):
    words = [0, 0x1234, 0x7FFF, 0x2B5B]
    write_log(tmp_path / "log", words)
    assert compare(tmp_path / "log", words, CODES, FLAGS) == (0, 4)


def test_compare_counts_a_wrong_code_a_wrong_flag_and_unknown_bits(tmp_path):
    words = [0x0100, 0x1234, 0x7FFF, 0x2B5B, 0x0007]
    wrong = (CODES[words[1]] + 1) % 81
    outputs = {1: (f"{wrong:02x}", str(FLAGS[words[1]])),
               2: (f"{CODES[words[2]]:02x}", str(1 - FLAGS[words[2]])),
               4: ("2x", "0")}
    write_log(tmp_path / "log", words, outputs)
    assert compare(tmp_path / "log", words, CODES, FLAGS) == (3, 5)


@pytest.mark.parametrize("damage, message", [
    ("drop", "has 2 samples for 3 words"),
    ("swap", "drove"),
    ("garble", "garbled"),
])
def test_compare_refuses_a_log_of_another_run(tmp_path, damage, message):
    words = [0x0100, 0x1234, 0x2B5B]
    write_log(tmp_path / "log", words)
    lines = (tmp_path / "log").read_text().splitlines()
    if damage == "drop":
        lines = lines[:2]
    elif damage == "swap":
        lines[1] = lines[1].replace("1234", "1235")
    else:
        lines[2] = "2 2b5b 3"
    (tmp_path / "log").write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match=message):
        compare(tmp_path / "log", words, CODES, FLAGS)


def test_compare_refuses_a_missing_log(tmp_path):
    with pytest.raises(BenchError, match="cannot be read"):
        compare(tmp_path / "none", [1], CODES, FLAGS)


# ICARUS

def test_sweep_in_icarus_with_model_words(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    write_words(tmp_path / "model.hex", [0x1234, 0x0007, 0x7FFF])
    assert decoder_bench.main(["sweep", str(tmp_path), "--model-words", str(tmp_path / "model.hex")]) == 0
    found = printed(capsys.readouterr().out)
    assert found["failures"] == 0
    assert found["checked"] == (1 << 15) + 3
    assert found["model_words"] == 3


def test_sweep_fails_on_bad_model_words(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert decoder_bench.main(["sweep", str(tmp_path), "--model-words", os.path.join(CASES, "model_words_garbled.hex")]) == 1
    assert "no 15-bit hex word" in capsys.readouterr().err


def test_reset_in_icarus(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert decoder_bench.main(["reset", str(tmp_path)]) == 0
    assert printed(capsys.readouterr().out) == {"unknown_outputs": 0}


# FLOW REPORTS

def test_route_violations_read_from_metrics(tmp_path):
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 3, "other": 1}')
    assert route_violations(tmp_path / "route.json") == 3


@pytest.mark.parametrize("text", ['{"other": 1}', '{"detailedroute__route__drc_errors": "3"}', "{truncated"])
def test_route_violations_refuse_bad_metrics(tmp_path, text):
    (tmp_path / "route.json").write_text(text)
    with pytest.raises(FlowError):
        route_violations(tmp_path / "route.json")


def test_route_violations_refuse_missing_metrics(tmp_path):
    with pytest.raises(FlowError, match="cannot be read"):
        route_violations(tmp_path / "route.json")


def test_slacks_read_with_their_signs():
    text = "Startpoint: x\nsetup_slack_slow_ns = -0.250\nhold_slack_slow_ns = 0.125\n"
    assert slacks(text, "slow") == {"setup_slack_slow_ns": -0.25, "hold_slack_slow_ns": 0.125}


@pytest.mark.parametrize("text, message", [
    ("setup_slack_fast_ns = 1.0\n", "0 lines of hold_slack_fast_ns"),
    ("setup_slack_fast_ns = 1.0\nhold_slack_fast_ns = 0.2\nhold_slack_fast_ns = 0.3\n", "2 lines"),
    ("setup_slack_fast_ns = abc\nhold_slack_fast_ns = 0.2\n", "no number"),
    ("setup_slack_fast_ns = 1e+30\nhold_slack_fast_ns = 0.2\n", "no path"),
    ("setup_slack_slow_ns = 1.0\nhold_slack_slow_ns = 0.2\n", "0 lines of setup_slack_fast_ns"),
])
def test_slacks_refuse_incomplete_reports(text, message):
    with pytest.raises(FlowError, match=message):
        slacks(text, "fast")


def test_flow_fails_without_flow_home(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_bench.main([str(tmp_path), "--cores", "1"]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
