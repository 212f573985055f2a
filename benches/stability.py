import lowpass
import measure

STEP = 20e-3
STEP_TIME = 100e-9


def figures():
    lowpass.run_with_code("stability")
    nodes = {"overshoot_pos_pct": "v(xlossy.x1)", "overshoot_neg_pct": "v(xintegrator.x2)", "overshoot_buffer_pct": "v(x3)"}
    wave = lowpass.record("stability.txt", list(nodes.values()))
    for name, node in nodes.items():
        lowpass.report(name, measure.overshoot_pct(wave.scale, wave.vectors[node], STEP_TIME, STEP))


lowpass.main(figures)
