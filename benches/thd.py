import lowpass
import measure


def figures():
    lowpass.run_with_code("thd")
    wave = lowpass.record("thd.txt", ["v(out)"])
    lowpass.report("thd_db", measure.thd_db(wave.scale, wave.vectors["v(out)"], 1e6, periods=4))


lowpass.main(figures)
