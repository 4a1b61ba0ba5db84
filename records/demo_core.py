# =============================================================================
# demo_core.py   Extracted core at the code that the model's search found
# =============================================================================

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from bench_io import measure, report, report_cost, supply, waveform  # noqa: E402
from run_deck import environment, simulate  # noqa: E402

TARGET = 2.0e6
LEAD   = 2.7e-6      # bias settled, as in the range bench

path = os.path.join(ROOT, "build", "demo", "code")
if not os.path.isfile(path):
    raise SystemExit(f"no code at {path}; run make demo")
code = int(open(path).read().split()[0])
if not 0 <= code <= 31:
    raise SystemExit(f"code {code} is out of range")

with open(os.path.join(ROOT, "records", "demo_core.sp")) as handle:
    title, _, body = handle.read().replace("$ROOT", ROOT).partition("\n")
body = body.replace(".param code = 0", f".param code = {code}")
head = f"{title}\n.include {environment('SIGNOFF_HEADER')}\n.include {environment('SIGNOFF_NETLIST')}\n"
simulate("demo_core.sp", head, body)

time, clk = waveform("demo_core.txt", "v(clk)")
frequency = measure.frequency(time, clk, supply() / 2, start=LEAD, min_periods=2)
report("code", code, 0)
report("f_mhz", frequency / 1e6, 4)
report("error_pct", (frequency / TARGET - 1) * 100, 3)
report_cost()
