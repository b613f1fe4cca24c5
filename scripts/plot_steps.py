# Draws doc/datasheet_steps.png: the stepped bitline after each code at every corner and
# screening supply, with each corner's window from the code table's comments.
# usage: python3 scripts/plot_steps.py RUNS OUT (RUNS: the spec/steps folder of a steps sweep)
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

runs, out = sys.argv[1], sys.argv[2]
corners = ["tt", "ss", "ff", "sf", "fs"]
supplies = ["1.62", "1.8", "1.98"]
colours = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:orange", "fs": "tab:green"}

# CODE TABLE
table = open("spice/wlpt_codes.spice").read()
windows = {}
supply = None
for line in table.splitlines():
    heading = re.match(r"^\* (\d\.\d\d) V$", line)
    if heading:
        supply = str(float(heading.group(1)))
        continue
    row = re.match(r"^\*\s+(tt|ss|ff|sf|fs)\s+healthy flips below ([\d.]+) V.*open below ([\d.]+) V", line)
    if row:
        windows[(row.group(1), supply)] = (float(row.group(2)), float(row.group(3)))
codes = dict(re.findall(r"k_(\dv\d\d)=(\d+)", table))
if len(windows) != 15 or len(codes) != 3:
    sys.exit("plot_steps: the code table's comments do not list every corner and supply")

# LEVELS
def levels(folder):
    text = open(os.path.join(runs, folder, "run.log")).read()
    found = {int(code): float(value) for code, value in re.findall(r"^level_a_(\d\d) = (\S+)$", text, re.M)}
    if sorted(found) != list(range(64)):
        sys.exit(f"plot_steps: {folder} lacks a level")
    return [found[code] for code in range(64)]

figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=False)
for axis, supply in zip(axes, supplies):
    code = int(codes["1v" + supply.split(".")[1].ljust(2, "0")])
    for corner in corners:
        level = levels(f"{corner}_temp_25.0_vdd_{supply}")
        axis.plot(range(26), level[:26], color=colours[corner], marker=".", markersize=3, linewidth=0.8, label=corner)
        low, high = windows[(corner, supply)]
        axis.hlines([low, high], code - 1.6, code + 1.6, colors=colours[corner], linewidth=0.8, linestyles="dashed")
    axis.axvline(code, color="grey", linewidth=0.6)
    axis.set_title(f"{float(supply):.2f} V, code {code}", fontsize=9)
    axis.set_xlabel("code k (pulses)", fontsize=8)
    axis.set_xlim(0, 25)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
axes[0].set_ylabel("stepped bitline (V)", fontsize=8)
axes[0].legend(fontsize=7, loc="upper right")
figure.tight_layout()
figure.savefig(out, dpi=110)
