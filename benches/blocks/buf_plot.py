import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

data = np.loadtxt(sys.argv[1])
names = ["error %", "x", "vbias", "d", "follower gate", "ib2", "cascode gate"]
time = data[:, 0] * 1e6
figure, axes = plt.subplots(2, 1, sharex=True, figsize=(9, 7))
axes[0].plot(time, np.clip(data[:, 1], -100, 200))
axes[0].set_ylabel(names[0])
axes[0].grid(True)
for k in range(1, 7):
    axes[1].plot(time, data[:, 2 * k + 1], label=names[k])
axes[1].set_ylabel("V")
axes[1].set_xlabel("us")
axes[1].legend(fontsize=8)
axes[1].grid(True)
figure.savefig(sys.argv[2], dpi=80)
