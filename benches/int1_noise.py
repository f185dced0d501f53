import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ravix.noise import (SAMPLED_LOW_HZ, first_order_in_band_v2, flicker_density, flicker_in_band_v2,  # noqa: E402
                         in_band_v2, integrate_density, read_raw_point, read_spectrum, snr_db)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", type=int, choices=(1, 2), default=1)
    stage = parser.parse_args().stage
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    prefix = f"int{stage}_noise"
    sampling = integrate_density(*read_spectrum(folder / f"{prefix}_p1.txt"), low=SAMPLED_LOW_HZ)
    integration = integrate_density(*read_spectrum(folder / f"{prefix}_p2.txt"), low=SAMPLED_LOW_HZ)
    print(f"{prefix}_p1_v2 = {sampling:.4e}")
    print(f"{prefix}_p2_v2 = {integration:.4e}")

    if stage == 1:
        flicker = flicker_in_band_v2(flicker_density(read_raw_point(folder / "int1_noise_p2_devices.raw")), 1e6)
        total = in_band_v2(sampling, integration, flicker)
        print(f"int1_noise_flicker_v2 = {flicker:.4e}")
    else:
        # OTA2's flicker noise is shaped with the rest, so it is left out.
        total = first_order_in_band_v2(sampling + integration)
    print(f"{prefix}_v2 = {total:.4e}")
    print(f"{prefix}_snr_db = {snr_db(total):.3f}")


if __name__ == "__main__":
    main()
