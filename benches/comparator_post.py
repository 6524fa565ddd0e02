import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import timedomain, wrdata

data = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "comparator.dat")
time, inp, inn, cmp, vdd = wrdata.require(data, ["time", "v(inp)", "v(inn)", "v(cmp)", "v(vdd)"])

# the mean of the rising and falling trips cancels the lag of the input filter
offset = timedomain.comparator_offset_two_way(time, inp - inn, cmp, np.median(vdd) / 2)
print(f"offset_mv = {offset * 1e3:.4f}")
