import os
import shutil
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def run(run_dir, deck_name, text, timeout=300, error=SimulationError):
    """One batch ngspice run on one thread in its own folder; its output, or error on any failure."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise error("ngspice is not on PATH")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / deck_name
    deck.write_text(text, encoding="utf-8")
    log = run_dir / (deck.stem + ".log")
    log.unlink(missing_ok=True)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck_name], cwd=run_dir, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as problem:
        raise error(f"ngspice timed out on {deck}") from problem
    output = result.stdout + result.stderr
    log.write_text(output, encoding="utf-8")

    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [index for index, line in enumerate(lines) if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        shown = " ".join(lines[errors[0]:errors[0] + 2]) if errors else f"exit code {result.returncode}"
        raise error(f"ngspice failed on {deck}: {shown} (log in {log})")
    return output
