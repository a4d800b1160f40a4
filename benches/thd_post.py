#!/usr/bin/env python3
"""Print thd_db from the waveform that benches/thd.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.thd import load_wrdata, thd_db  # noqa: E402

TONE_HZ = 20e3


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, value = load_wrdata(folder / "thd_out.txt")
    print(f"thd_db = {thd_db(time, value, TONE_HZ):.2f}")


if __name__ == "__main__":
    main()
