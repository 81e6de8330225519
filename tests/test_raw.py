import numpy as np
import pytest

from mudprobe import raw


def garble(source, target, edit):
    target.write_bytes(edit(source.read_bytes()))
    return target


# GOOD FILES

def test_binary_and_ascii_agree(rc_raw_files):
    binary = raw.read_plot(rc_raw_files["binary"])
    ascii = raw.read_plot(rc_raw_files["ascii"])

    assert binary.variables == ("frequency", "v(sample)", "v(sig)")
    assert binary.is_complex and ascii.is_complex
    assert binary.points == ascii.points == 301
    assert np.allclose(binary.values, ascii.values, rtol=1e-12, atol=0)


def test_vector_names_ignore_case(rc_raw_files):
    plot = raw.read_plot(rc_raw_files["binary"])

    assert np.array_equal(plot["V(SAMPLE)"], plot["v(sample)"])


def test_unknown_vector_is_refused(rc_raw_files):
    plot = raw.read_plot(rc_raw_files["binary"])

    with pytest.raises(raw.RawFileError, match="v\\(out\\)"):
        plot["v(out)"]


def test_plot_by_name(rc_raw_files):
    assert raw.read_plot(rc_raw_files["binary"], name="ac analysis").name == "AC Analysis"
    with pytest.raises(raw.RawFileError, match="no plot"):
        raw.read_plot(rc_raw_files["binary"], name="Operating Point")


def test_two_plots_in_one_file(rc_raw_files, tmp_path):
    twice = tmp_path / "twice.raw"
    twice.write_bytes(rc_raw_files["binary"].read_bytes() * 2)

    assert len(raw.read_plots(twice)) == 2


# MISSING AND GARBLED FILES

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(raw.RawFileError, match="does not exist"):
        raw.read_plot(tmp_path / "absent.raw")


def test_empty_file_is_refused(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")

    with pytest.raises(raw.RawFileError, match="empty"):
        raw.read_plot(empty)


def test_text_that_is_not_a_raw_file_is_refused(tmp_path):
    text = tmp_path / "text.raw"
    text.write_text("this is a log, not a raw file\n")

    with pytest.raises(raw.RawFileError):
        raw.read_plot(text)


def test_random_bytes_are_refused(tmp_path):
    noise = tmp_path / "noise.raw"
    noise.write_bytes(np.random.default_rng(1).integers(0, 256, 4096, dtype=np.uint8).tobytes())

    with pytest.raises(raw.RawFileError):
        raw.read_plot(noise)


def test_truncated_binary_is_refused(rc_raw_files, tmp_path):
    cut = garble(rc_raw_files["binary"], tmp_path / "cut.raw", lambda content: content[:-100])

    with pytest.raises(raw.RawFileError, match="of 301 points"):
        raw.read_plot(cut)


def test_binary_cut_in_its_header_is_refused(rc_raw_files, tmp_path):
    cut = garble(rc_raw_files["binary"], tmp_path / "cut.raw", lambda content: content[:120])

    with pytest.raises(raw.RawFileError):
        raw.read_plot(cut)


def test_bytes_after_binary_data_are_refused(rc_raw_files, tmp_path):
    longer = garble(rc_raw_files["binary"], tmp_path / "longer.raw", lambda content: content + b"\x01" * 16)

    with pytest.raises(raw.RawFileError, match="follow"):
        raw.read_plot(longer)


@pytest.mark.parametrize(
    "header, spoiled, message",
    [
        (b"No. Points: 301", b"No. Points: 302", "of 302 points"),
        (b"No. Variables: 3\n", b"", "no. variables"),
        (b"Flags: complex", b"Flags: unknown", "neither real nor complex"),
    ],
)
def test_spoiled_header_is_refused(rc_raw_files, tmp_path, header, spoiled, message):
    broken = garble(
        rc_raw_files["binary"],
        tmp_path / "broken.raw",
        lambda content: content.replace(header, spoiled),
    )

    with pytest.raises(raw.RawFileError, match=message):
        raw.read_plot(broken)


def test_ascii_value_that_is_not_a_number_is_refused(rc_raw_files, tmp_path):
    def spoil(content):
        head, values, tail = content.partition(b"Values:\n")
        return head + values + tail.replace(b"1.000000000000000e+00,", b"1.0000000000x0000e+00,", 1)

    spoiled = garble(rc_raw_files["ascii"], tmp_path / "spoiled.raw", spoil)

    with pytest.raises(raw.RawFileError, match="not a complex number"):
        raw.read_plot(spoiled)


def test_truncated_ascii_is_refused(rc_raw_files, tmp_path):
    def cut(content):
        return content[: content.index(b"\n 200\t")]

    short = garble(rc_raw_files["ascii"], tmp_path / "short.raw", cut)

    with pytest.raises(raw.RawFileError, match="point 200 of 301"):
        raw.read_plot(short)
