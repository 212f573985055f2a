import numpy as np

import lowpass
import measure


def figures():
    lowpass.run_with_code("noise")
    spectrum = lowpass.record("noise.txt", ["onoise_spectrum"])
    density = np.abs(spectrum.vectors["onoise_spectrum"])
    lowpass.report("noise_uvrms", 1e6 * measure.integrate_noise(spectrum.scale, density, 100e3, 20e6))


lowpass.main(figures)
