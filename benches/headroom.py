import re

import numpy as np

import lowpass


def figures():
    lowpass.run_with_code("headroom")
    names = re.findall(r"^\s*let (m_\w+) =", (lowpass.ROOT / "benches" / "headroom.sp").read_text(), flags=re.M)
    worst = {}
    for tone in ("1e6", "10e6"):
        wave = lowpass.record(f"headroom_{tone}", names)
        for name in names:
            worst[name] = min(worst.get(name, np.inf), float(np.min(wave.vectors[name])))
    device = min(worst, key=worst.get)
    print(f"least margin in {device}")
    lowpass.report("margin_mv", 1e3 * worst[device])


lowpass.main(figures)
