# ----------------------------------------------------------------------
# test_cosim.py  counter record reader and serial word decoder
# ----------------------------------------------------------------------

import pytest

from mestau.cosim import decode_word, read_vcd, ring_from_word
from mestau.errors import MeasurementError
from vcd_record import PERIOD, record

NAMES = ["counter_clk", "counter_sdo", "counter_frame"]
KNOWN_WORD = 0b10110011100001


def decode_text(tmp_path, text):
    path = tmp_path / "counter.vcd"
    path.write_text(text)
    traces = read_vcd(path, NAMES)
    return decode_word(*(traces[name] for name in NAMES))


# ----------------------------------------------------------------------
# Words
# ----------------------------------------------------------------------

def test_word_of_a_2500_mhz_ring(tmp_path):
    word = decode_text(tmp_path, record(f"{1600:014b}"))

    assert word == 1600
    assert ring_from_word(word) == pytest.approx(2.5e9, rel=1e-12)


def test_known_word(tmp_path):
    assert decode_text(tmp_path, record(f"{KNOWN_WORD:014b}")) == KNOWN_WORD


@pytest.mark.parametrize("word", [1, 1 << 13, 0b00011001000000])
def test_msb_comes_first(tmp_path, word):
    assert decode_text(tmp_path, record(f"{word:014b}")) == word


def test_reversed_bits_read_as_another_word(tmp_path):
    reversed_bits = f"{KNOWN_WORD:014b}"[::-1]
    assert decode_text(tmp_path, record(reversed_bits)) == int(reversed_bits, 2) != KNOWN_WORD


def test_ring_from_word():
    assert ring_from_word(1280) == pytest.approx(2e9, rel=1e-12)
    assert ring_from_word(3200) == pytest.approx(5e9, rel=1e-12)


# ----------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------

def test_no_frame(tmp_path):
    with pytest.raises(MeasurementError, match="never high"):
        decode_text(tmp_path, record("", frame_cycles=0))


@pytest.mark.parametrize("cycles", [13, 15])
def test_frame_length(tmp_path, cycles):
    with pytest.raises(MeasurementError, match=f"high for {cycles}"):
        decode_text(tmp_path, record(f"{KNOWN_WORD:014b}", frame_cycles=cycles))


def test_frame_open_at_the_end(tmp_path):
    with pytest.raises(MeasurementError, match="truncated"):
        decode_text(tmp_path, record(f"{KNOWN_WORD:014b}", tail=-6))


def test_two_frames(tmp_path):
    first = record(f"{KNOWN_WORD:014b}")
    body = [line for line in first.splitlines() if line.startswith("#") or line[:1] in "01x"]
    last = max(int(line[1:]) for line in body if line.startswith("#"))
    again = [f"#{int(line[1:]) + last + PERIOD}" if line.startswith("#") else line
             for line in body[4:]]
    with pytest.raises(MeasurementError, match="2 frames"):
        decode_text(tmp_path, first + "\n".join(again) + "\n")


def test_unknown_sdo_in_frame(tmp_path):
    with pytest.raises(MeasurementError, match="sdo: unknown"):
        decode_text(tmp_path, record(f"{KNOWN_WORD:014b}", sdo_override={5: "x"}))


def test_cut_record(tmp_path):
    lines = record(f"{KNOWN_WORD:014b}").splitlines()
    frame_rise = lines.index("1#")
    with pytest.raises(MeasurementError, match="truncated"):
        decode_text(tmp_path, "\n".join(lines[:frame_rise + 40]) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("$enddefinitions $end", ""), "enddefinitions"),
    (lambda text: text.replace("$timescale 1 fs $end", ""), "timescale"),
    (lambda text: text.replace("#25002000", "#2500200O"), "time stamp"),
    (lambda text: text.replace("#25002000", "#2"), "time goes back"),
    (lambda text: text.replace("1!\n#25002000", "1%\n#25002000"), "unknown identifier"),
    (lambda text: text.replace("1!\n#25002000", "b1 !\n#25002000"), "unparsed line"),
    (lambda text: text.replace("counter_frame", "counter_flag"), "no signal 'counter_frame'"),
    (lambda text: text.replace("wire 1 #", "wire 4 #"), "4 bits wide"),
    (lambda text: "", "enddefinitions"),
])
def test_garbled_record(tmp_path, damage, message):
    text = record(f"{KNOWN_WORD:014b}")
    damaged = damage(text)
    assert damaged != text
    with pytest.raises(MeasurementError, match=message):
        decode_text(tmp_path, damaged)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_vcd(tmp_path / "absent.vcd", NAMES)


@pytest.mark.parametrize("word", [-1, 1.5, None])
def test_bad_word(word):
    with pytest.raises(MeasurementError):
        ring_from_word(word)
