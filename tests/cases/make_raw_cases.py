"""Writes the small ngspice raw-format cases (.case) in this folder; run from the project root.

usage: python3 tests/cases/make_raw_cases.py
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import rawfile  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    time = np.arange(64) * 1e-12
    ramp = np.linspace(0.0, 1.0, time.size)
    vectors = {"time": time, "v(a)": ramp, "v(b)": 2.0 * ramp}

    rawfile.write(os.path.join(HERE, "good.case"), vectors)
    rawfile.write(os.path.join(HERE, "good_ascii.case"), vectors, binary=False)
    rawfile.write(os.path.join(HERE, "truncated.case"), vectors, points=128)
    rawfile.write(os.path.join(HERE, "nonfinite.case"), dict(vectors, **{"v(b)": np.where(ramp > 0.5, np.nan, ramp)}))

    with open(os.path.join(HERE, "good.case"), "rb") as handle:
        data = handle.read()
    garbled = data.replace(b"No. Variables: 3", b"No. Variables: x3", 1)
    with open(os.path.join(HERE, "garbled.case"), "wb") as handle:
        handle.write(garbled)


if __name__ == "__main__":
    main()
