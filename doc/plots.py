import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

RUN = ROOT / "build" / "signoff" / "conveyor_lowpass" / "spec" / "fc"
CORNERS = ("tt", "slow_cold", "fast_hot")


def chosen_code(corner):
    log = (RUN / corner / "command.log").read_text()
    codes = re.findall(r"^code = (\d+)", log, flags=re.M)
    if len(codes) != 1:
        raise SystemExit(f"no single trim code in the {corner} log")
    return int(codes[0])


def sweep(corner, code):
    record = measure.read_wrdata(RUN / corner / f"search_{code}", ["v(out)"])
    return record.scale, record.vectors["v(out)"]


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    source = f"signoff run, schematic, commit {commit}, 27 C and 1.2 V"

    # response at the chosen code
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        code = chosen_code(corner)
        frequency, gain = sweep(corner, code)
        axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{corner}, code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-50, 3)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    axis.set_title(source, fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png")

    # cutoff against trim code
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    codes = np.arange(16)
    for corner in CORNERS:
        cutoff = []
        for code in codes:
            frequency, gain = sweep(corner, code)
            cutoff.append(measure.ac_figures(frequency, gain).f3db_hz / 1e6)
        axis.plot(codes, cutoff, marker="o", label=corner)
    axis.axhspan(9.4, 10.6, color="green", alpha=0.1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("-3 dB frequency (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title(source, fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim.png")


if __name__ == "__main__":
    main()
