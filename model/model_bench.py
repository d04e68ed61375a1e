"""The model's own bench: characterises the blocks at the run's corner and sample, then runs the model with its
noise on the 4096-point record at bin 2047, -1 dBFS, and prints its spectrum figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

from run_model import build, characterise, run  # noqa: E402
from spectrum import RecordError, analyse  # noqa: E402

PERIOD = 1 / 15e6
POINTS = 4096
SIGNAL_BIN = 2047
AMPLITUDE = 0.8 * 10 ** (-1 / 20)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # Each mismatch sample draws its own noise; the nominal run takes seed 1.
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        # Two decks at a time, so that the ten samples of the model row and the rerun of its planted fault end
        # sooner.
        parameters = characterise(folder / "characterisation", jobs=2)
        codes = run(build(folder), parameters, folder / "model_codes.txt", SIGNAL_BIN / (POINTS * PERIOD),
                    AMPLITUDE, POINTS, PERIOD, noise=True, seed=seed)
        figures = analyse(codes, SIGNAL_BIN)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
