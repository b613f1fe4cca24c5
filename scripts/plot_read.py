# Draws doc/datasheet_read_ss.png: the read of a 0 and then a 1 in one column at ss, from the
# sense bench's own deck as signoff wrote it, run again with its waveforms written out.
# usage: python3 scripts/plot_read.py RUN_FOLDER OUT (RUN_FOLDER: spec/sense/ss of a sense run)
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

folder, out = sys.argv[1], sys.argv[2]
deck = open(os.path.join(folder, "run.sp")).read()
read = "tran 10p 22n 0 50p\n"
if deck.count(read) != 1 or deck.count("save bl blb sat sac sae wl0 wl1 dout\n") != 1:
    sys.exit("plot_read: the sense deck's read transient is not where it was")

# WAVEFORM DECK
signals = ["clk", "wl0", "wl1", "bl", "blb", "sae", "dout"]
deck = deck.replace("save bl blb sat sac sae wl0 wl1 dout\n", "save " + " ".join(signals) + " sat sac\n")
deck = deck.replace(read, read + "wrdata read_waveform.txt " + " ".join(f"v({name})" for name in signals) + "\n")
with open(os.path.join(folder, "waveform.sp"), "w") as handle:
    handle.write(deck)
with open(os.path.join(folder, ".spiceinit"), "w") as handle:
    handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
subprocess.run(["ngspice", "-b", "waveform.sp"], cwd=folder, check=True, stdout=subprocess.DEVNULL)

# PLOT
columns = {name: [] for name in signals}
time = []
for line in open(os.path.join(folder, "read_waveform.txt")):
    values = [float(value) for value in line.split()]
    time.append(values[0] * 1e9)
    for index, name in enumerate(signals):
        columns[name].append(values[2 * index + 1])

figure, axes = plt.subplots(2, 1, figsize=(8, 4.2), sharex=True)
for name, colour in [("clk", "grey"), ("wl0", "tab:blue"), ("wl1", "tab:cyan"), ("sae", "tab:red"), ("dout", "black")]:
    axes[0].plot(time, columns[name], color=colour, linewidth=0.9, label=name.upper())
for name, colour in [("bl", "tab:green"), ("blb", "tab:purple")]:
    axes[1].plot(time, columns[name], color=colour, linewidth=0.9, label=name.upper())
axes[1].plot(time, columns["sae"], color="tab:red", linewidth=0.6, linestyle="dashed", label="SAE")
for axis in axes:
    axis.set_ylabel("V", fontsize=8)
    axis.legend(fontsize=7, loc="center right", ncol=1)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
axes[1].set_xlabel("time (ns)", fontsize=8)
axes[0].set_title("Read of word 0 (holds 0), then word 1 (holds 1), ss, 1.62 V, -40 C", fontsize=9)
figure.tight_layout()
figure.savefig(out, dpi=110)
