"""Plot of the demo run: VIN and OUT against time through trim, sample and hold (one small PNG)."""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, __import__("os").path.dirname(__file__))
import rawfile  # noqa: E402

plot = rawfile.read(sys.argv[1])[-1]
t = np.real(rawfile.vector(plot, "time"))
fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
ax.plot(t, np.real(rawfile.vector(plot, "v(vin)")), label="VIN (electrode, +100 mV)")
ax.plot(t, np.real(rawfile.vector(plot, "v(out)")), label="OUT (to the ADC)")
ax.plot(t, np.real(rawfile.vector(plot, "v(vref)")), "--", label="VREF")
ax.set_xscale("symlog", linthresh=10e-3)
ax.set_xlabel("time (s): trim, sample, then 50 ms of hold")
ax.set_ylabel("V")
ax.set_ylim(1.45, 1.65)
ax.legend(loc="upper right", fontsize=8)
ax.set_title("AMALF demo, tt 3.3 V 27 C (benches/demo.sp)", fontsize=9)
fig.tight_layout()
fig.savefig(sys.argv[2])
