import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import ac  # noqa: E402
from stoic import noise  # noqa: E402

# differential output noise, after the two port runs that give the gain
# noise leaves its totals plot current, and the spectra are the plot before it
NOISE_RUN = """\
noise v(outp,outn) vs1 dec 40 50meg 5g
print onoise_total
setplot previous
let onoise = onoise_spectrum
wrdata noise.txt onoise
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    names = ac.deck_names(folder)
    code = ac.power_up_code(folder, names)

    runs = "".join(ac.PORT_RUN.format(k=k, other=3 - k) for k in (1, 2)) + NOISE_RUN
    text = ac.ngspice(ac.PORTS.format(code_sources=ac.code_sources(code), runs=runs, **names), folder, "noise")

    freq, first, second = ac.read_ports(folder)
    noise_freq, output = noise.read_density(folder / "noise.txt")
    count = len(noise_freq)
    if count > len(freq) or not np.allclose(freq[:count], noise_freq, rtol=1e-9, atol=0):
        raise SystemExit("the noise run's frequencies are not those of the port runs")

    # the open-circuit differential source drives the two ports in antiphase, half each
    gain = np.abs(first[:count, 4] - second[:count, 4]) / 2
    output_rms = noise.band_rms(noise_freq, output)
    input_rms = noise.band_rms(noise_freq, output / gain)

    # ngspice's own total guards the reading of the spectrum
    total = ac.measure(text, "onoise_total")
    if abs(output_rms / total - 1) > 0.02:
        raise SystemExit(f"the output noise {output_rms:.4g} V differs from ngspice's total {total:.4g} V")

    print("noise in uV rms over 50 MHz to 5 GHz, with the input noise referred to the open-circuit "
          "differential source voltage and the two 50 ohm source resistors' own noise included")
    print(f"code = {code}")
    print(f"input_noise_uv = {input_rms * 1e6:.1f}")
    print(f"output_noise_uv = {output_rms * 1e6:.1f}")


if __name__ == "__main__":
    main()
