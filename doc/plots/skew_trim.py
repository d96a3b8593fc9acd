# Skew before and after trim over the samples of the trim record:
# python doc/plots/skew_trim.py doc/trim-100-samples.md OUT.png
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

record = Path(sys.argv[1])
out = Path(sys.argv[2])

# sample rows of the record's first table
before, after = [], []
for line in record.read_text().split("\n"):
    cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
    if len(cells) != 9 or not cells[0].isdigit():
        continue
    if "missing" in cells[1:3]:
        continue
    before.append(float(re.sub(r" ps$", "", cells[1])))
    after.append(float(re.sub(r" ps$", "", cells[2])))
if not before:
    raise SystemExit(f"{record}: no sample rows")

figure, (scatter, histogram) = plt.subplots(1, 2, figsize=(7.5, 3.0))
top = max(16.0, max(before + after) + 1.0)
scatter.plot(before, after, "o", markersize=3)
scatter.plot([0, top], [0, top], color="grey", linewidth=0.8)
scatter.axhline(15, color="red", linewidth=0.8, label="limit 15 ps")
scatter.axhline(8, color="orange", linewidth=0.8, linestyle="--", label="stretch 8 ps")
scatter.set_xlim(0, top)
scatter.set_ylim(0, top)
scatter.set_xlabel("skew before trim (ps)", fontsize=8)
scatter.set_ylabel("skew after trim (ps)", fontsize=8)
scatter.legend(fontsize=7)

bins = [0.5 * k for k in range(int(2 * top) + 1)]
histogram.hist(before, bins=bins, alpha=0.6, label="before trim")
histogram.hist(after, bins=bins, alpha=0.6, label="after trim")
histogram.axvline(15, color="red", linewidth=0.8)
histogram.axvline(8, color="orange", linewidth=0.8, linestyle="--")
histogram.set_xlabel("worst of the 12 transitions (ps)", fontsize=8)
histogram.set_ylabel("samples", fontsize=8)
histogram.legend(fontsize=7)

for axis in (scatter, histogram):
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
figure.suptitle(f"{len(before)} mismatch samples at tt", fontsize=9)
figure.tight_layout()
figure.savefig(out, dpi=110)
