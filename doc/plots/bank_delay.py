# Cell a's PA delay against trim code from bank_sweep.tcl files:
# python doc/plots/bank_delay.py OUT.png SWEEP.txt...
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

out = Path(sys.argv[1])
sweeps = [Path(arg) for arg in sys.argv[2:]]
if not sweeps:
    raise SystemExit("usage: python doc/plots/bank_delay.py OUT.png SWEEP.txt...")

figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.0), sharey=True)
for sweep in sweeps:
    text = sweep.read_text()
    match = re.search(r"\(extracted\), ([^,]+), ([^,]+), ([^,\n]+)", text)
    if not match:
        raise SystemExit(f"{sweep}: no corner in its header")
    name = sweep.stem.replace("bank_delay_", "")
    rows = [line.split() for line in text.split("\n") if line.strip() and not line.startswith("#")]
    if len(rows) != 16:
        raise SystemExit(f"{sweep}: {len(rows)} codes, not 16")
    codes = [int(row[0]) for row in rows]
    for axis, column, edge in zip(axes, (1, 2), ("rise", "fall")):
        delays = [float(row[column]) for row in rows]
        middle = delays[codes.index(8)]
        step = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
        axis.plot(codes, [d - middle for d in delays], "o-", markersize=3,
                  label=f"{name}: {middle:.0f} ps at 8, {step:.2f} ps a code")

for axis, edge in zip(axes, ("0 to 3 (rise)", "3 to 0 (fall)")):
    axis.set_title(f"cell a, {edge}", fontsize=9)
    axis.set_xlabel("trim code", fontsize=8)
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=6.5)
axes[0].set_ylabel("PA delay from code 8 (ps)", fontsize=8)
figure.tight_layout()
figure.savefig(out, dpi=110)
