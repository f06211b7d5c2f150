import subprocess
import sys

from cedra.waveform import DataError, check_sim

CONFIG = "signoff/cedra.toml"
BENCHES = ("function", "pulse", "linearity", "noise", "loop", "power", "dac", "model")
FOLDER = "build/channel"


def main():
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", "tt", "--samples", "0", "--out", FOLDER]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="")
    try:
        missed = check_sim(result.stdout, result.stderr, result.returncode, "signoff sim")
    except DataError as error:
        sys.exit(f"channel: {error}")

    # MISSED ROWS
    # A missed row is a result of the run, listed in signoff/pending, and signoff run judges it.
    if missed:
        print(f"channel: rows missed at tt: {', '.join(missed)}")


if __name__ == "__main__":
    main()
