"""Raw file reader tests"""

import shutil
import subprocess

import numpy as np
import pytest

from zanchop.raw import RawFileError, read, read_plot

TIME = np.array([0.0, 1e-6, 2.5e-6])
OUT = np.array([0.0, 0.125, -3.5e-3])
FREQUENCY = np.array([10.0, 100.0])
GAIN = np.array([1.0 - 0.5j, -2e-3 + 7j])
PLOTS = [
    ("Transient Analysis", False, [("time", "time", TIME), ("v(outp)", "voltage", OUT)]),
    ("AC Analysis", True, [("frequency", "frequency", FREQUENCY + 0j), ("v(outp)", "voltage", GAIN)]),
]


def write_raw(path, plots, binary):
    """Write plots as ngspice's raw_write does (src/frontend/rawfile.c)."""
    content = b""
    for name, is_complex, variables in plots:
        points = len(variables[0][2])
        header = ["Title: known values", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
                  f"Plotname: {name}", f"Flags: {'complex' if is_complex else 'real'}",
                  f"No. Variables: {len(variables)}", f"No. Points: {points}", "Variables:"]
        header += [f"\t{index}\t{variable}\t{kind}" for index, (variable, kind, _) in enumerate(variables)]
        content += ("\n".join(header) + "\n").encode()
        if binary:
            content += b"Binary:\n"
            table = np.column_stack([values for _, _, values in variables])
            if is_complex:
                table = np.stack([table.real, table.imag], axis=-1)
            content += table.astype("<f8").tobytes()
        else:
            content += b"Values:\n"
            for point in range(points):
                text = f" {point}"
                for _, _, values in variables:
                    value = values[point]
                    text += f"\t{value.real:.15e},{value.imag:.15e}\n" if is_complex else f"\t{value:.15e}\n"
                content += (text + "\n").encode()
    path.write_bytes(content)
    return path


@pytest.mark.parametrize("binary", [True, False])
def test_known_values(tmp_path, binary):
    plots = read(write_raw(tmp_path / "known.raw", PLOTS, binary))
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    transient, ac = plots
    assert not transient.complex and ac.complex
    assert transient.variables == ["time", "v(outp)"]
    np.testing.assert_allclose(transient["time"], TIME, rtol=1e-14)
    np.testing.assert_allclose(transient["V(OUTP)"], OUT, rtol=1e-14)
    np.testing.assert_allclose(ac.scale, FREQUENCY, rtol=1e-14)
    np.testing.assert_allclose(ac["v(outp)"], GAIN, rtol=1e-14)
    with pytest.raises(KeyError, match="v\\(outp\\)"):
        transient["v(outn)"]


def test_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it"
    deck = tmp_path / "rc.cir"
    deck.write_text("rc discharge\n"
                    "r1 out 0 1k\n"
                    "c1 out 0 1u ic=1\n"
                    ".control\n"
                    "set num_threads=1\n"
                    "set filetype=binary\n"
                    "tran 10u 3m uic\n"
                    "write rc.raw v(out)\n"
                    ".endc\n"
                    ".end\n")
    run = subprocess.run(["ngspice", "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    plot = read_plot(tmp_path / "rc.raw", "Transient")
    time = plot["time"]
    assert plot.points > 100 and time[-1] == pytest.approx(3e-3)
    np.testing.assert_allclose(plot["v(out)"], np.exp(-time / 1e-3), atol=2e-3)


@pytest.mark.parametrize("cut", [4, 16, 40])
def test_truncated_binary(tmp_path, cut):
    path = write_raw(tmp_path / "known.raw", PLOTS[:1], True)
    path.write_bytes(path.read_bytes()[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


def test_truncated_ascii(tmp_path):
    path = write_raw(tmp_path / "known.raw", PLOTS[:1], False)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-3]))
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 3", "No. Points: three", "not a whole number"),
    ("No. Variables: 2\n", "", "No. Variables"),
    ("Variables:\n", "", "without a 'Variables:' line"),
    ("Flags: real", "Flags: real fast", "unknown flag"),
    ("Plotname: Transient Analysis\n", "", "before any 'Plotname:'"),
])
def test_garbled_header(tmp_path, old, new, message):
    path = write_raw(tmp_path / "known.raw", PLOTS[:1], True)
    content = path.read_bytes()
    assert old.encode() in content
    path.write_bytes(content.replace(old.encode(), new.encode(), 1))
    with pytest.raises(RawFileError, match=message):
        read(path)


def test_empty_and_missing(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(tmp_path / "empty.raw")
    with pytest.raises(RawFileError, match="no such"):
        read(tmp_path / "missing.raw")
