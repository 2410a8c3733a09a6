import pytest

from meas import codes


def gray(binary):
    return binary ^ (binary >> 1)


def raw(count, column):
    return gray(count) ^ (0xFFF if column == "odd" else 0x000)


def write(path, dark_even, dark_odd, signal_even, signal_odd):
    path.write_text(
        f"dark even {raw(dark_even, 'even')}\n"
        f"dark odd {raw(dark_odd, 'odd')}\n"
        f"signal even {raw(signal_even, 'even')}\n"
        f"signal odd {raw(signal_odd, 'odd')}\n"
    )


def test_gray_decoding_of_every_count():
    for count in range(4096):
        assert codes.decode(raw(count, "even"), "even") == count
        assert codes.decode(raw(count, "odd"), "odd") == count


def test_full_scale_registers():
    assert codes.decode(0x800, "even") == 4095
    assert codes.decode(0x7FF, "odd") == 4095
    assert codes.decode(0xFFF, "odd") == 0


def test_span_with_dark_subtracted(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    write(path, 614, 819, 3891, 4000)
    assert codes.main(["codes.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "code_span_even = 3277" in out
    assert "code_span_odd = 3181" in out


def test_span_keeps_its_sign(tmp_path):
    path = tmp_path / "codes.txt"
    write(path, 3891, 614, 614, 3891)
    table = codes.read_codes(path)
    assert codes.span(table, "even") == -3277
    assert codes.span(table, "odd") == 3277


def test_wrong_start_value_is_caught():
    # an odd register read as an even one is far off
    assert codes.decode(raw(3277, "odd"), "even") != 3277


def test_missing_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("dark even 0\ndark odd 4095\nsignal even 12\n")
    assert codes.main(["codes.py", str(path)]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("dark even 0\ndark odd 4095\nsignal even 12.5\nsignal odd 7\n")
    assert codes.main(["codes.py", str(path)]) == 1
    path.write_text("dark even 0\ndark odd\nsignal even 12\nsignal odd 7\n")
    assert codes.main(["codes.py", str(path)]) == 1


def test_out_of_range_code_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("dark even 0\ndark odd 4095\nsignal even 4096\nsignal odd 7\n")
    assert codes.main(["codes.py", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert codes.main(["codes.py", str(tmp_path / "absent.txt")]) == 1


def test_unknown_column_fails():
    with pytest.raises(ValueError):
        codes.decode(0, "third")
