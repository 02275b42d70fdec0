import numpy as np
import pytest

import synthetic
from docfin import overrange, sine_record
from docfin.measure import CaptureError
from docfin.record import DECODER, convert, decoder_times

SINE = ["--first", "41e-9", "--period", "10e-9", "--samples", "64", "--bin", "13"]


def figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def test_decoder_read_half_a_period_after_its_fourth_edge():
    assert decoder_times(41e-9, 10e-9, 3) == pytest.approx([86e-9, 96e-9, 106e-9])


def test_decoder_codes_agree_with_the_latched_bits(tmp_path):
    synthetic.write_capture(tmp_path / "capture.txt", delay=0.25e-9)
    record = convert(tmp_path / "capture.txt", synthetic.FIRST, synthetic.PERIOD, synthetic.SAMPLES, decoder=True)
    assert record["decoder_mismatches"] == 0
    assert record["decoder_unknown_bits"] == 0
    assert np.array_equal(record["codes"], record["reference_codes"])
    assert record["codes"].min() < 5 and record["codes"].max() > 75


def test_codes_come_from_the_decoder_and_disagreements_are_counted(tmp_path, capsys):
    # sample 20 decoded 3 codes high and sample 41 with its flag raised, by the decoder alone
    plain = tmp_path / "plain"
    plain.mkdir()
    synthetic.write_capture(plain / "capture.txt")
    reference = convert(plain / "capture.txt", synthetic.FIRST, synthetic.PERIOD, synthetic.SAMPLES, decoder=True)
    code20, code41 = int(reference["codes"][20]), int(reference["codes"][41])
    synthetic.write_capture(tmp_path / "capture.txt", decoded={20: (code20 + 3, 0), 41: (code41, 1)})
    assert sine_record.main([str(tmp_path)] + SINE) == 0
    found = figures(capsys)
    assert found["decoder_mismatches"] == "2"
    assert found["max_error_lsb"] == "3"
    assert found["worst_sample"] == "20"
    assert found["overrange_flags"] == "1"
    rows = (tmp_path / "codes.txt").read_text().split("\n")
    assert rows[0] == "sample code flag error reference_code reference_flag"
    assert rows[21].split()[1] == str(code20 + 3) and rows[21].split()[4] == str(code20)


def test_an_unknown_decoder_bit_is_a_mismatch(tmp_path):
    path = tmp_path / "capture.txt"
    synthetic.write_capture(path)
    lines = path.read_text().split("\n")
    header = lines[0].split()
    column = header.index("v(dout3)")
    instant = decoder_times(synthetic.FIRST, synthetic.PERIOD, synthetic.SAMPLES)[10]
    for number in range(1, len(lines) - 1):
        row = lines[number].split()
        if abs(float(row[0]) - instant) < 4e-9:
            row[column] = "9.0e-01"
            lines[number] = " ".join(row)
    path.write_text("\n".join(lines))
    record = convert(path, synthetic.FIRST, synthetic.PERIOD, synthetic.SAMPLES, decoder=True)
    assert record["decoder_unknown_bits"] == 1
    assert record["decoder_mismatches"] == 1


@pytest.mark.parametrize("column", ["v(dout0)", "v(dout6)", "v(ovr)"])
def test_missing_decoder_column_fails(tmp_path, capsys, column):
    path = tmp_path / "capture.txt"
    synthetic.write_capture(path)
    lines = [line.split() for line in path.read_text().split("\n") if line]
    index = lines[0].index(column)
    path.write_text("\n".join(" ".join(row[:index] + row[index + 1:]) for row in lines) + "\n")
    assert sine_record.main([str(tmp_path)] + SINE) == 1
    assert "lacks the columns" in capsys.readouterr().err


def test_garbled_decoder_column_fails(tmp_path, capsys):
    path = tmp_path / "capture.txt"
    synthetic.write_capture(path)
    lines = path.read_text().split("\n")
    row = lines[500].split()
    row[lines[0].split().index("v(dout2)")] = "x"
    lines[500] = " ".join(row)
    path.write_text("\n".join(lines))
    assert sine_record.main([str(tmp_path)] + SINE) == 1
    assert "not numeric" in capsys.readouterr().err


def test_record_ending_before_the_last_decoded_sample_fails(tmp_path, capsys):
    # the latches of every sample are in the record, the decoder's last code is not
    synthetic.write_capture(tmp_path / "capture.txt", stop=705e-9)
    assert sine_record.main([str(tmp_path)] + SINE) == 1
    assert "record spans" in capsys.readouterr().err


def test_python_decode_alone_needs_no_decoder_columns(tmp_path):
    path = tmp_path / "capture.txt"
    synthetic.write_capture(path)
    lines = [line.split() for line in path.read_text().split("\n") if line]
    keep = [index for index, name in enumerate(lines[0]) if name not in DECODER]
    path.write_text("\n".join(" ".join(row[index] for index in keep) for row in lines) + "\n")
    record = convert(path, synthetic.FIRST, synthetic.PERIOD, synthetic.SAMPLES)
    assert "decoder_mismatches" not in record
    with pytest.raises(CaptureError, match="lacks the columns"):
        convert(path, synthetic.FIRST, synthetic.PERIOD, synthetic.SAMPLES, decoder=True)


def test_overrange_reads_the_decoder(tmp_path, capsys):
    # a sine of 124 % full scale, read at its highest and lowest samples
    synthetic.write_capture(tmp_path / "capture.txt", amplitude=0.62)
    record = convert(tmp_path / "capture.txt", synthetic.FIRST, synthetic.PERIOD, synthetic.SAMPLES, decoder=True)
    high, low = int(np.argmax(record["codes"])), int(np.argmin(record["codes"]))
    assert overrange.main([str(tmp_path), "--first", "41e-9", "--period", "10e-9", "--samples", "64",
                           "--high", str(high), "--low", str(low)]) == 0
    found = figures(capsys)
    assert (found["high_code"], found["high_flag"], found["low_code"], found["low_flag"]) == ("80", "1", "0", "1")
    assert found["decoder_mismatches"] == "0"
