import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lyspod.errors import MeasureError  # noqa: E402
from lyspod.resetlog import FIGURE, SELECT_FIGURE, unknown_outputs, vref_select_errors  # noqa: E402

TIMEOUT = 300  # s, the run takes about one


def fail(message):
    print(f"reset: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, folder, log_name):
    environ = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run(command, cwd=folder, env=environ, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]} did not run: {error}")
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {folder / log_name}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "tb" / "tb_reset.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    image = folder / "tb_reset.vvp"
    image.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-o", str(image), *sources], folder, "compile.log")
    log = run(["vvp", "-n", str(image)], folder, "run.log")
    try:
        count = unknown_outputs(log)
        errors = vref_select_errors(log)
    except MeasureError as error:
        fail(str(error))
    print(f"{FIGURE} = {count}")
    print(f"{SELECT_FIGURE} = {errors}")


if __name__ == "__main__":
    main()
