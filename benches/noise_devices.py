from pathlib import Path

import lowpass
import measure

BAND_HZ = (100e3, 20e6)
TOP = 10
MATCH = 0.01

# instance paths of each group in the filter
GROUPS = {
    "ccii_pos": ["xdut.xcore.xlossy.xconveyor"],
    "ccii_neg": ["xdut.xcore.xintegrator.xconveyor"],
    "ccii_buffer": ["xdut.xbuffer"],
    "bias_tree": ["xdut.xbias"],
    "resistors": ["xdut.xcore.xlossy.xr1", "xdut.xcore.xlossy.xrq", "xdut.xcore.xintegrator.xr2"],
    "trim_banks": ["xdut.xcore.xlossy.xc1", "xdut.xcore.xintegrator.xc2"],
    "source": ["rsource"],
}


def short_name(device):
    path = device.split(".", 1)[1] if "." in device else device
    for group, prefixes in GROUPS.items():
        for prefix in prefixes:
            if path.startswith(prefix + "."):
                # the last part is the kit's own device inside the instance
                parts = [prefix.rsplit(".", 1)[1]] if len(prefixes) > 1 else []
                parts += path.removeprefix(prefix + ".").split(".")[:-1]
                return ".".join([group, *parts])
    return path


def figures():
    code, _ = lowpass.search_code()
    lowpass.report("code", code)
    folder = Path(lowpass.environment("SIGNOFF_DIR"))

    # the noise row's own deck
    lowpass.ngspice(lowpass.deck("noise", code, schematic=True), "noise")
    spectrum = lowpass.record("noise.txt", ["onoise_spectrum"])
    row = measure.integrate_noise(spectrum.scale, abs(spectrum.vectors["onoise_spectrum"]), *BAND_HZ)

    lowpass.ngspice(lowpass.deck("noise_devices", code, schematic=True), "noise_devices")
    plot = measure.read_ascii_raw(folder / "noise_devices.raw")
    contributions = measure.device_noise(plot, *BAND_HZ)
    total = measure.spectrum_noise(plot, *BAND_HZ)
    device_sum = sum(value**2 for value in contributions.values()) ** 0.5

    lowpass.report("noise_uvrms", row * 1e6)
    lowpass.report("noise_spectrum_uvrms", total * 1e6)
    lowpass.report("noise_device_sum_uvrms", device_sum * 1e6)
    for group, value in measure.noise_groups(contributions, GROUPS).items():
        lowpass.report(f"noise_{group}_uvrms", value * 1e6)
    print(f"largest {TOP} of {len(contributions)} devices, uVrms and share of the output noise power")
    for rank, (device, value) in enumerate(measure.largest(contributions, TOP), 1):
        print(f"  {rank:2d}  {short_name(device):24s} {value * 1e6:7.1f}  {100 * (value / device_sum) ** 2:5.1f} %")

    # the devices must account for the whole output noise, and both runs must agree
    for name, value in (("the row's figure", row), ("the device sum", device_sum)):
        if abs(value / total - 1) > MATCH:
            raise lowpass.BenchError(f"{name}, {value * 1e6:.4g} uVrms, is not the spectrum's {total * 1e6:.4g} uVrms")


if __name__ == "__main__":
    lowpass.main(figures)
