import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from birsta.model import ideal_parameters, write_parameters  # noqa: E402

TARGET = Path(__file__).parent / "logic_params.txt"

# comparator errors within the redundancy, and stage 4 with its pair crossed so that it also gives 10
THRESHOLDS = [(0.185, -0.07), (0.06, -0.18), (0.13, -0.12), (-0.01, 0.01), (0.1, -0.175), (0.175, -0.065)]


def parameters():
    chosen = ideal_parameters("logic")
    for stage, (high, low) in zip(chosen["stages"], THRESHOLDS):
        stage["threshold_high"], stage["threshold_low"] = high, low
    return chosen


if __name__ == "__main__":
    write_parameters(parameters(), TARGET)
