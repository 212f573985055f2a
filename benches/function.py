import lowpass
import measure

LOW = 1e6
HIGH = 50e6


def figures():
    lowpass.run_with_code("function")
    wave = lowpass.record("function.txt", ["v(out)", "v(in)"])
    time = wave.scale
    reference = measure.fit_tones(time, wave.vectors["v(in)"], [LOW, HIGH], start=2e-6, stop=4e-6)
    margin = measure.function_margin_db(time, wave.vectors["v(out)"], LOW, HIGH, reference.amplitudes[0], periods=2)
    lowpass.report("margin_db", margin)


lowpass.main(figures)
