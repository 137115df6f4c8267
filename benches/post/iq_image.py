"""Iq_image bench figures: the one-run rejection against the image response measured directly."""

import os

from benches.post import iq_reject
from okemira import measure

IMAGE_HZ = 2.446e9


def response(path, rf_hz):
    """Gain through an ideal 90 degree combination that passes the wanted tone, I - jQ in phasors."""
    rf, upper, _ = iq_reject.outputs(path, rf_hz)
    return 2 * abs(upper) / rf


def figures(wanted_path, image_path):
    one_run = iq_reject.figures(wanted_path)["irr_db"]
    direct = measure.ratio_db(response(wanted_path, iq_reject.RF_HZ), response(image_path, IMAGE_HZ))
    return {"irr_db": one_run, "irr_direct_db": direct, "irr_difference_db": one_run - direct}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"iq_image: reading the wanted and the image run in {folder}")
    try:
        result = figures(os.path.join(folder, "iq_image_wanted.txt"), os.path.join(folder, "iq_image_image.txt"))
    except measure.MeasureError as error:
        measure.main_fail(error)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
