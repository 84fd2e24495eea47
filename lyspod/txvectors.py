import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/prbs7.sv", "rtl/prbs7_view.sv", "rtl/ser16to8.sv", "tb/tb_txvectors.sv")


class TxVectorError(RuntimeError):
    pass


def _bits(text, width, where):
    if len(text) != width or any(char not in "01" for char in text):
        raise TxVectorError(f"{where}: expected {width} characters of 0 and 1, got {text!r}")
    return [int(char) for char in text]


def read_vectors(path, words):
    """Parse the file written by tb_txvectors: 2*words half-word lines, then words serial lines."""
    path = Path(path)
    if not path.is_file():
        raise TxVectorError(f"{path}: no vector file was written")
    lines = path.read_text().splitlines()
    try:
        cycles_at = lines.index("# cycles d0..d7")
        serial_at = lines.index("# serial")
        end_at = lines.index("# end")
    except ValueError:
        raise TxVectorError(f"{path}: section markers missing, the file is short or garbled") from None
    if not cycles_at < serial_at < end_at:
        raise TxVectorError(f"{path}: sections out of order")

    cycle_lines = lines[cycles_at + 1:serial_at]
    serial_lines = lines[serial_at + 1:end_at]
    if len(cycle_lines) != 2 * words:
        raise TxVectorError(f"{path}: {len(cycle_lines)} half-words for {words} words")
    if len(serial_lines) != words:
        raise TxVectorError(f"{path}: {len(serial_lines)} serial words for {words} words")

    cycles = [_bits(text, 8, f"{path} line {cycles_at + 2 + n}") for n, text in enumerate(cycle_lines)]
    serial = []
    for n, text in enumerate(serial_lines):
        serial.extend(_bits(text, 16, f"{path} line {serial_at + 2 + n}"))
    return cycles, serial


def make_vectors(workdir, words, seed):
    """Run prbs7 and ser16to8 in Icarus; return the 8 bit cycles (d0 first) and the serial bits."""
    if words < 1:
        raise TxVectorError("words must be at least 1")
    if not 0 < seed < 128:
        raise TxVectorError("seed must be 1 to 127")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TxVectorError(f"{tool} was not found on PATH")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "tb_txvectors.vvp"
    output = workdir / "txvectors.txt"
    if output.exists():
        output.unlink()

    sources = [str(ROOT / name) for name in SOURCES]
    steps = (
        ("iverilog", ["iverilog", "-g2012", "-o", str(image), *sources]),
        ("vvp", ["vvp", "-n", str(image), f"+words={words}", f"+seed={seed}", f"+out={output}"]),
    )
    for name, command in steps:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=300)
        if result.returncode != 0:
            tail = (result.stdout + result.stderr).strip().splitlines()[-10:]
            raise TxVectorError(f"{name} failed with code {result.returncode}:\n" + "\n".join(tail))
    return read_vectors(output, words)
